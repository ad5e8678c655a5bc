# ==============================================================================
# tuning.py                 GAIN's rule, band plan and stepped-code figures
# ==============================================================================
"""Shared parts of the tune and fine benches: the gain code that GAIN picks,
the bands to visit, segment frequencies from averaged periods, and the two
runs of the oscillator that every tuning measurement starts with."""

import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loopdeck  # noqa: E402
import measure   # noqa: E402
import oscdeck   # noqa: E402
import registers  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

F_REF = 125e6
RATIO = 32
WINDOW = (3.90e9, 4.10e9)

# GAIN's register defaults, read from the logic's reset values
GAIN_BAND = 32
GAIN_CYCLES = registers.reset_value("gain_cycles")
GAIN_TARGET = registers.reset_value("gain_target")
GAIN_OFFSET = registers.reset_value("gain_offset")
GAIN_START = 8

# Run plan
# A code step settles with a time constant near 0.7 ns at tt and slower at
# slow (21 % of the step left 1 to 2 ns after it, 7 % at 2 to 3 ns, at tt),
# so each window starts SETTLE after its step and lasts READ.  What is left
# of a step in the next window is nearly the same for every step, so it
# cancels between neighbouring windows, but not at the first step of a
# sweep, which has no step before it.  The first steps therefore wait
# longer and hand over to SETTLE gradually.
PREAMBLE = 40e-9            # tap_reg settles after the kick
GAIN_PREAMBLE = 25e-9       # GAIN needs one count in 96, not 5 %
CHECK_PREAMBLE = 20e-9      # from the first pass's state

# Each run after the first starts tap_reg and the bias where the run before
# it left them, each node at its mean over that run's last window.  From the
# deck's own operating point ct rings for about 60 ns once the tank starts,
# and the tank's frequency follows it (75 kHz/ns at 30 ns at slow); from the
# last run's state the drift at 35 ns is 1 to 5 kHz/ns.
HELD = ["v(ct)", "v(xtap.gate)", "v(xtap.mir)", "v(xtap.tail)", "v(ib_tap)", "v(ib_fine)",
        "v(ib_core)", "v(ib_buf)", "v(ib_div)"]
SETTLE = 1.75e-9
READ = 2.0e-9
LEAD = (4.0e-9, 3.0e-9, 2.5e-9, 2.2e-9)
MIN_PERIODS = 5

# ------------------------------------------------------------------------------
# GAIN's rule
# ------------------------------------------------------------------------------

def count(frequency, f_ref=F_REF, cycles=GAIN_CYCLES):
    """GAIN's count: tank cycles over `cycles` logic cycles less 64 a cycle,
    as the phase code's increments add up (whole cycles)."""
    return math.floor(frequency * cycles * 2 / f_ref) - 2 * RATIO * cycles


def gain_rule(f_fine0, f_fine63, gain, f_ref=F_REF, cycles=GAIN_CYCLES, target=GAIN_TARGET,
              offset=GAIN_OFFSET):
    """The gain code that one pass of GAIN sets from its two counts at the
    gain in use.  The range grows as (offset + gain), and the target is
    scaled by the band-32 frequency over 32 x fREF.  Raises where GAIN would
    end in FAIL (range not positive or the code outside 0 to 15)."""
    low, high = count(f_fine0, f_ref, cycles), count(f_fine63, f_ref, cycles)
    span, middle = low - high, low + high
    if span <= 0:
        raise ValueError(f"fine 63 is not slower than fine 0 ({f_fine63:.6e} against {f_fine0:.6e} Hz)")
    top = (offset + gain) * target * (128 * cycles + middle)
    bottom = 128 * cycles * span
    code = (2 * top + bottom) // (2 * bottom) - offset
    if not 0 <= code <= 15:
        raise ValueError(f"GAIN fails: code {code} from counts {low} and {high} at gain {gain}")
    return code


def gain_check(first, second):
    """GAIN's second pass may move the code by one at most."""
    if abs(second - first) > 1:
        raise ValueError(f"GAIN fails its check: {first} then {second}")
    return second


# ------------------------------------------------------------------------------
# Band plan
# ------------------------------------------------------------------------------

def band_model(points):
    """1/f^2 linear in the band code at one fine code, through two or more
    (band, frequency) points: returns f(band) for any band."""
    bands = np.array([band for band, _ in points], dtype=float)
    inverse = np.array([frequency ** -2 for _, frequency in points])
    if len(set(bands)) < 2:
        raise ValueError("the band model needs two bands")
    slope, intercept = np.polyfit(bands, inverse, 1)
    if slope <= 0:
        raise ValueError("a higher band is not slower")
    return lambda band: (intercept + slope * band) ** -0.5


def bands_to_visit(low_model, high_model, window=WINDOW, margin=1):
    """Bands whose fine range (fine 63 at low_model to fine 0 at high_model)
    meets the window, with `margin` more on each side."""
    meets = [band for band in range(64) if low_model(band) <= window[1] and high_model(band) >= window[0]]
    if not meets:
        raise ValueError("no band is predicted to meet the output window")
    return list(range(max(meets[0] - margin, 0), min(meets[-1] + margin, 63) + 1))


def band_nearest(low_model, high_model, target=RATIO * F_REF):
    """Band whose middle of the fine range (1/f^2 halfway) lies nearest the
    target."""
    def middle(band):
        return (0.5 * (low_model(band) ** -2 + high_model(band) ** -2)) ** -0.5
    return min(range(64), key=lambda band: abs(middle(band) - target))


# ------------------------------------------------------------------------------
# Segment frequencies
# ------------------------------------------------------------------------------

def segment_frequency(rising, start, stop, minimum=MIN_PERIODS):
    """Frequency over (start, stop) from the least-squares period through
    the rising crossings, and the difference between the window's second
    and first halves (its drift), both in Hz."""
    rising = np.asarray(rising)
    inside = rising[(rising >= start) & (rising <= stop)]
    if len(inside) < minimum + 1:
        raise ValueError(f"{len(inside)} crossings in ({start:.4e}, {stop:.4e}), "
                         f"at least {minimum + 1} needed")
    index = np.arange(len(inside))
    period = np.polyfit(index, inside, 1)[0]
    half = len(inside) // 2
    early = measure.mean_frequency(inside[:half + 1])
    late = measure.mean_frequency(inside[half:])
    return 1 / period, late - early


def plan(settles, preamble=PREAMBLE, read=READ):
    """Start and read window of each segment.  The first segment runs
    `preamble` and is read over its last `read`; segment k after it waits
    settles[k - 1] and is read for `read`."""
    starts, reads = [0.0], [(preamble - read, preamble)]
    for settle in settles:
        start = reads[-1][1]
        starts.append(start)
        reads.append((start + settle, start + settle + read))
    return starts, reads


def lead_settles(count_steps, lead=LEAD, settle=SETTLE):
    """Settles of a sweep of count_steps steps: the lead-in, then SETTLE."""
    return [lead[k] if k < len(lead) else settle for k in range(count_steps)]


def whole_periods(settles, read, frequencies):
    """Settles lengthened so that each segment (its settle and the read
    window) holds a whole number of periods at its expected frequency.
    Every step then lands at the same phase of the tank, and what is left of
    it in the next window is alike from step to step."""
    if len(frequencies) != len(settles):
        raise ValueError("one expected frequency a settle")
    result = []
    for settle, frequency in zip(settles, frequencies):
        periods = math.ceil((settle + read) * frequency - 1e-6)
        result.append(periods / frequency - read)
    return result


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

class Setting:
    """Corner, models and cells of one bench run: from signoff's
    environment, or for development from --corner."""

    def __init__(self, name, corner_name=None, folder=None, seed=None, div2=False):
        self.cpu = {}
        self.state = {}
        self.div2 = div2
        if corner_name:
            import corner as corner_tools
            self.folder = Path(folder or ROOT / "build" / "dev" / f"{name}_{corner_name}").resolve()
            corner_tools.prepare(self.folder, corner_name, seed or 1)
            self.header = self.folder / "header.spice"
            if seed:
                text = self.header.read_text().replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1")
                self.header.write_text(text)
            self.netlist = self.folder / "cells.spice"
            self.netlist.write_text("".join((ROOT / "spice" / f"{cell}.spice").read_text()
                                            for cell in oscdeck.CELLS))
            self.vdd = float(corner_tools.corners()[corner_name]["vdd"])
            self.corner = corner_name
            return
        import corner as corner_tools
        self.folder, self.header, self.netlist, self.vdd, self.corner = \
            corner_tools.signoff_environment(name)

    def stepped(self, name, codes, settles, preamble=PREAMBLE, read=READ, minimum=MIN_PERIODS):
        """One stepped transient over codes [(band, fine, gain), ...], with
        the settle before each code after the first: the frequency and drift
        of every segment's window."""
        if len(settles) != len(codes) - 1:
            raise ValueError("one settle a code after the first")
        starts, reads = plan(settles, preamble, read)
        stop = reads[-1][1]
        segments = [(start, *code) for start, code in zip(starts, codes)]
        save = ["v(tankp)", "v(tankn)"] + HELD
        # No .ic holds the tank nodes.  Held at 0.64 of vdd through the coil,
        # they fix ct against tap_reg's own offset, and in some mismatch
        # samples its amplifier then rails in the operating point and ct
        # starts near 1.6 V, about 100 ns from its target.
        initial = ()
        if self.state:
            held = " ".join(f"{node}={value:.5f}" for node, value in self.state.items())
            initial = [f".ic {held}"]
        text = oscdeck.deck(f"{name} at {self.corner}", self.header, self.netlist, self.vdd,
                            segments, stop, save, initial, div2=self.div2)
        folder = self.folder / name
        self.cpu[name] = loopdeck.run(folder, text)
        data = measure.read_wrdata(folder / "wave.dat", save)
        last = (data["time"] >= reads[-1][0]) & (data["time"] <= reads[-1][1])
        if np.count_nonzero(last) < 2:
            raise ValueError(f"{name}: the last window holds no samples")
        span = data["time"][last][-1] - data["time"][last][0]
        self.state = {node: float(np.trapezoid(data[node][last], data["time"][last]) / span) for node in HELD}
        rising = measure.differential_crossings(data["time"], data["v(tankp)"], data["v(tankn)"], "rise",
                                                cubic=True)
        return [segment_frequency(rising, *window, minimum) for window in reads]


def gain_first(setting):
    """GAIN's first pass at band 32 and the preset gain, and band 63 beside
    it: the first gain code, and the band models at fine 0 and fine 63.
    Both models take the slope of 1/f^2 against the band from band 32 and
    band 63 at fine 63, since the bank's unit is the same at every fine
    code.  Band 63 follows by closing bits only, because an opened bit
    settles slowly.  The check pass at the first code is left to the
    bench's own run."""
    codes = [(GAIN_BAND, 0, GAIN_START), (GAIN_BAND, 63, GAIN_START), (63, 63, GAIN_START)]
    (f0, _), (f63, _), (bottom, _) = setting.stepped("gain_first", codes, [SETTLE + READ, 2 * SETTLE],
                                                     GAIN_PREAMBLE)
    low = band_model([(GAIN_BAND, f63), (63, bottom)])
    slope = (bottom ** -2 - f63 ** -2) / (63 - GAIN_BAND)
    high = band_model([(GAIN_BAND, f0), (63, (f0 ** -2 + slope * (63 - GAIN_BAND)) ** -0.5)])
    return {"first": gain_rule(f0, f63, GAIN_START), "pass_first": (f0, f63), "high": high, "low": low}


def gain_second(setting, first):
    """GAIN's check pass at band 32 and the first code, a run of its own
    that starts from the first pass's state: the gain code GAIN ends with."""
    codes = [(GAIN_BAND, 0, first), (GAIN_BAND, 63, first)]
    (f0, _), (f63, _) = setting.stepped("gain_check", codes, [SETTLE + READ], CHECK_PREAMBLE)
    return gain_check(first, gain_rule(f0, f63, first))


def arguments(description):
    """Command line of a tuning bench: the development corner and folder."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--corner", help="development run at this corner, outside signoff")
    parser.add_argument("--dir", help="run folder for a development run")
    return parser


def report(setting, bench, measure_bench):
    """Print a bench's figures as name = value lines and keep them, with the
    CPU of each run, in its run folder.  None where the bench cannot give
    them, with the reason on stderr."""
    try:
        printed = measure_bench()
    except (RuntimeError, ValueError, FileNotFoundError) as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return None
    lines = [f"{name} = {value:.6g}" for name, value in printed.items()]
    (setting.folder / "figures.txt").write_text("\n".join(lines) + "\n")
    (setting.folder / "cpu.json").write_text(json.dumps(setting.cpu, indent=2))
    print("\n".join(lines))
    return printed
