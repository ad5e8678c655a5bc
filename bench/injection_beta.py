#!/usr/bin/env python3
# ==============================================================================
# injection_beta.py         injection ratio from steady phase errors
# ==============================================================================
"""Run the injection bench at one corner: the free-running frequency first,
then at the width code that the logic drives after reset the null, the drive
and the spur with the reference at exactly fosc/32 and the injection ratio
with the reference slightly off it in both signs, then the injection ratio at
any other width codes asked for.

Under signoff the corner comes from SIGNOFF_HEADER, SIGNOFF_NETLIST,
SIGNOFF_DIR and SIGNOFF_VDD, and the figures of the reset code are printed
as name = value lines.  For development, --corner and --dir write their own
header."""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import corner  # noqa: E402
import registers  # noqa: E402
from measure import crossings, pulses, spur_dbc, tie, worst  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "bench" / "injector_dco.cir"
PARAMS = re.compile(r"^\.param fref=.*$", re.MULTILINE)
HEADER = re.compile(r"^\.include header\.spice$", re.MULTILINE)
CELLS = re.compile(r"^\* cells begin\b.*?^\* cells end$", re.MULTILINE | re.DOTALL)

RATIO = 32           # tank cycles a reference cycle
CYCLES = 24          # reference cycles of a ratio run
FREE_CYCLES = 32     # reference cycles of the free-running run
NULL_CYCLES = 48     # reference cycles of the run at fosc/32
SPUR_CYCLES = 24     # last reference cycles analysed for the spur
SETTLED = 10         # last pulses averaged
DRIFT = 0.03         # phase drift a reference cycle, rad
START = 2e-9         # first reference edge of an unaligned run, s
WINDOW = (2.5e-9, 0.3e-9)   # free-running stretch before a pulse, s
LOCKED = 0.01        # largest phase slope a cycle counted as locked, rad

# Injection budget
BETA_RANGE = (0.19, 0.45)
DRIVE_MIN = 0.15     # V above threshold at the crossing
SPUR_BUDGET = -45.0  # dBc with the tank at the null, the stretch row
COLUMNS = 9
CHOSEN = registers.parameter("WIDTH_RESET")   # width code after reset
SIGNOFF = ("tt", "slow", "fast")   # corners held to the beta window


# ------------------------------------------------------------------------------
# Waveform measures
# ------------------------------------------------------------------------------

def phase_before(tank_rise, centre):
    """Phase (rad) by which the tank's extrapolated rising crossing leads the
    pulse centre, fitted over the free-running stretch before the pulse."""
    chosen = tank_rise[(tank_rise > centre - WINDOW[0]) & (tank_rise < centre - WINDOW[1])]
    if len(chosen) < 4:
        raise ValueError(f"too few tank crossings before the pulse at {centre:.4e} s")
    count = np.arange(len(chosen))
    period, start = np.polyfit(count, chosen, 1)
    nearest = np.round((centre - start) / period)
    return 2 * math.pi * (centre - (start + nearest * period)) / period, period


def frequency(time, tank, start):
    """Mean frequency from rising crossings after start."""
    rise = crossings(time, tank, 0.0, "rise")
    rise = rise[rise > start]
    if len(rise) < 20:
        raise ValueError("too few tank crossings for a frequency")
    count = np.arange(len(rise))
    period, _ = np.polyfit(count, rise, 1)
    return 1.0 / period


def read_waves(path):
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != COLUMNS:
        raise ValueError(f"unexpected columns in {path}")
    # ngspice prints time to ten digits, so steps below that repeat a time.
    # The repeated rows are dropped.
    later = np.concatenate(([True], np.diff(data[:, 0]) > 0))
    return data[later].T


def null_offset(phases, period):
    """Time (s) by which the tank's crossing follows the pulse centre once
    settled with the reference at fosc/32, from its leads (rad) on the pulse
    centre. The settled phases must be flat."""
    phases = np.asarray(phases, dtype=float)
    if phases.ndim != 1 or phases.size < 3 or not np.all(np.isfinite(phases)):
        raise ValueError(f"need three or more finite settled phases, not {phases!r}")
    if not period > 0:
        raise ValueError(f"tank period must be positive, not {period}")
    slope = np.polyfit(np.arange(phases.size), phases, 1)[0]
    if abs(slope) > LOCKED:
        raise ValueError(f"phase still moves {slope:+.4f} rad a cycle, not settled at the null")
    return -np.mean(phases) / (2 * math.pi) * period


def crossing_drive(time, common, threshold, tank, centres, supply):
    """Gate drive above threshold, supply - common mode - threshold, at the
    tank zero crossing nearest each pulse centre (either direction). common
    and threshold are sampled on time; the crossing must lie within half a
    tank period of its centre. Returns one figure a pulse."""
    time = np.asarray(time, dtype=float)
    common = np.asarray(common, dtype=float)
    threshold = np.asarray(threshold, dtype=float)
    if not (time.shape == common.shape == threshold.shape == np.shape(tank)) or time.ndim != 1:
        raise ValueError("time, common mode, threshold and tank differ in length")
    if not (np.all(np.isfinite(common)) and np.all(np.isfinite(threshold))):
        raise ValueError("common mode or threshold holds a NaN or infinite value")
    centres = np.asarray(centres, dtype=float)
    if centres.size == 0:
        raise ValueError("no pulse centres given")
    both = np.sort(np.concatenate([crossings(time, tank, 0.0, "rise"), crossings(time, tank, 0.0, "fall")]))
    if both.size < 3:
        raise ValueError("too few tank crossings for the drive")
    half = np.median(np.diff(both))
    nearest = both[np.argmin(np.abs(both[None, :] - centres[:, None]), axis=1)]
    if np.any(np.abs(nearest - centres) > half):
        raise ValueError("a pulse has no tank crossing within half a period")
    return supply - np.interp(nearest, time, common) - np.interp(nearest, time, threshold)


def spur_at_null(edges, fref, cycles=SPUR_CYCLES):
    """Reference spur of the tank crossings over the last cycles reference
    cycles, against an ideal clock at RATIO * fref, as (edge, harmonic, dBc).

    edges maps "rise" and "fall" to crossing times. The pulse holds one
    crossing and the other lies half a period away, outside the pulse, so
    both are measured and the worse is returned."""
    if not fref > 0:
        raise ValueError(f"reference frequency must be positive, not {fref}")
    if set(edges) != {"rise", "fall"}:
        raise ValueError(f"rising and falling crossings are needed, not {sorted(edges)}")
    count = RATIO * cycles
    levels = {}
    for name, times in edges.items():
        times = np.asarray(times, dtype=float)
        if times.ndim != 1 or times.size < count:
            raise ValueError(f"{times.size} {name} crossings, the last {count} are needed")
        levels[name] = spur_dbc(tie(times[-count:], RATIO * fref), RATIO * fref, fref)
    edge, (harmonic, level) = worst(levels, key=lambda value: value[1])
    return edge, harmonic, level


def displaced_crossing(times, fref, cycles=SPUR_CYCLES):
    """The crossing of the reference cycle that moves most against the mean of
    its two neighbours, averaged over the last cycles reference cycles, as
    (position in the cycle, seconds). Positive means it comes late."""
    times = np.asarray(times, dtype=float)
    count = RATIO * cycles
    if times.ndim != 1 or times.size < count or not np.all(np.isfinite(times)):
        raise ValueError(f"need the last {count} finite crossings, not {times.size}")
    if not fref > 0:
        raise ValueError(f"reference frequency must be positive, not {fref}")
    error = tie(times[-count:], RATIO * fref)
    index = np.arange(count)
    error = error - np.polyval(np.polyfit(index, error, 1), index)
    pattern = error.reshape(cycles, RATIO).mean(axis=0)
    step = pattern - (np.roll(pattern, 1) + np.roll(pattern, -1)) / 2
    position = int(np.argmax(np.abs(step)))
    return position, float(step[position])


def verdicts(checks, corner_name):
    """Verdict and whether it fails the run, for each named check. The beta
    window holds at the signoff corners; at a crossing a miss is reported."""
    judged = {}
    for name, good in checks.items():
        if good:
            judged[name] = ("pass", False)
        elif name == "beta" and corner_name not in SIGNOFF:
            judged[name] = ("miss, reported", False)
        else:
            judged[name] = ("FAIL", True)
    return judged


def read_power(text):
    match = re.search(r"^injector_power_w\s+(\S+)", text, re.MULTILINE)
    if not match:
        raise ValueError("injector power was not printed")
    return float(match.group(1))


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def signoff_deck(text, header, netlist, vdd):
    """The deck with signoff's models and cells in place of the development
    header and the cells' own files."""
    if len(HEADER.findall(text)) != 1 or len(CELLS.findall(text)) != 1:
        raise ValueError("the deck needs one '.include header.spice' line and one cells block")
    text = HEADER.sub(lambda _: f".include {header}\n.param vdd={vdd}", text)
    return CELLS.sub(lambda _: f".include {netlist}", text)


def simulate(setup, name, fref, inj, code, cycles=CYCLES, start=START):
    folder = setup.dir / name
    if setup.signoff:
        corner.spiceinit(folder)
    else:
        corner.prepare(folder, setup.corner, setup.seed)
    line = (f".param fref={fref:.9e} inj={inj} w0={code & 1} w1={code >> 1} cycles={cycles} "
            f"start={start:.6e}")
    text = PARAMS.sub(line, setup.deck.read_text(), count=1)
    if setup.signoff:
        text = signoff_deck(text, setup.header, setup.netlist, setup.supply)
    deck = folder / setup.deck.name
    deck.write_text(text)
    (folder / "waves.txt").unlink(missing_ok=True)
    text = corner.run(deck, folder)
    return read_waves(folder / "waves.txt"), read_power(text)


def steady(waves, supply):
    time, tank, gate, ref, _, _, common, threshold, tap = waves
    centre, width = pulses(time, gate, supply / 2)
    tank_rise = crossings(time, tank, 0.0, "rise")
    ref_rise = crossings(time, ref, supply / 2, "rise")
    if len(centre) < SETTLED + 2:
        raise ValueError(f"only {len(centre)} pulses found")
    phases, periods = zip(*(phase_before(tank_rise, edge) for edge in centre[-SETTLED:]))
    phases = np.unwrap(phases)
    # The switch is symmetric, so a pulse can hold either tank crossing. A
    # phase near pi is the falling crossing, measured here against its own.
    rising = abs(np.angle(np.exp(1j * np.mean(phases)))) < math.pi / 2
    phases = phases - (np.round(np.mean(phases) / math.pi)) * math.pi
    slope = np.polyfit(np.arange(SETTLED), phases, 1)[0]
    delays = [centre[index] - ref_rise[ref_rise < centre[index]][-1] for index in range(-SETTLED, 0)]
    amplitude = np.max(np.abs(tank[time > time[-1] - 20e-9]))
    drive = crossing_drive(time, common, threshold, tank, centre[-SETTLED:], supply)
    late = time > centre[-SETTLED]
    return {"phases": phases, "first_ref": ref_rise[0], "phase": np.mean(phases), "slope": slope, "rising": rising,
            "period": np.mean(periods), "width": np.mean(width[-SETTLED:]), "delay": np.mean(delays),
            "amplitude": amplitude, "drive": np.min(drive), "common": np.mean(common[late]),
            "threshold": np.mean(threshold[late & (gate > supply / 2)]), "ct": np.mean(tap[late]),
            "tank_rise": tank_rise}


def fit(plus, minus):
    """Injection ratio and the pulse's own phase pull a cycle (rad) from two
    locked runs. Each run obeys drift + pull - beta * phase = 0."""
    step = plus["phase"] - minus["phase"]
    if step == 0:
        raise ValueError("both runs locked at the same phase")
    beta = (plus["drift"] - minus["drift"]) / step
    pull = beta * (plus["phase"] + minus["phase"]) / 2 - (plus["drift"] + minus["drift"]) / 2
    return beta, pull


def locked(run):
    return abs(run["slope"]) < LOCKED and abs(run["phase"]) < math.pi / 2


def at_null(setup, fosc, code):
    """The run at exactly fosc/32: null, drive and spur."""
    fref = fosc / RATIO
    waves, power = simulate(setup, f"w{code}_null", fref, 1, code, NULL_CYCLES)
    run = steady(waves, setup.supply)
    run["null"] = null_offset(run["phases"], run["period"])
    tank_fall = crossings(waves[0], waves[1], 0.0, "fall")
    edges = {"rise": run["tank_rise"], "fall": tank_fall}
    run["spur"] = spur_at_null(edges, fref)
    run["step"] = displaced_crossing(edges[run["spur"][0]], fref)
    run["power"] = power
    return run


def aligned_start(free_rise, null):
    """First reference edge that puts the first pulse on the null. The tank
    runs as in the free run until that pulse, so a run started there settles
    in a few cycles."""
    lead = null["first_ref"] - START
    target = START + lead + null["delay"] + null["null"]
    crossing = free_rise[np.argmin(np.abs(free_rise - target))]
    return crossing - null["null"] - null["delay"] - lead


def ratio(setup, fosc, code, start):
    """Runs at +/- DRIFT about fosc/32, started at the null, so that both
    settle either side of it, and the injection ratio from them."""
    runs = {}
    for sign in (1, -1):
        drift = sign * DRIFT
        fref = fosc / (RATIO * (1 + drift / (2 * math.pi * RATIO)))
        waves, power = simulate(setup, f"w{code}_{'p' if sign > 0 else 'n'}", fref, 1, code, start=start)
        runs[sign] = steady(waves, setup.supply) | {"drift": drift, "power": power}
        if not locked(runs[sign]):
            raise ValueError(f"width code {code} not locked at drift {drift:+.3f}, "
                             f"slope {runs[sign]['slope']:+.4f} rad a cycle")
    beta, pull = fit(runs[1], runs[-1])
    return beta, pull, runs[1], runs[-1]


def chosen_code(setup, fosc, free_rise, code):
    """Every figure at the width code in use; returns the checks and the
    aligned start for the other codes."""
    null = at_null(setup, fosc, code)
    start = aligned_start(free_rise, null)
    beta, pull, plus, minus = ratio(setup, fosc, code, start)
    if not 0.0 < beta < 1.0:
        raise ValueError(f"beta {beta:.3f} is outside (0, 1)")
    bandwidth = -math.log(1 - beta) * (fosc / RATIO) / (2 * math.pi)
    edge, harmonic, spur = null["spur"]
    inside = abs(null["null"]) < null["width"] / 2
    print(f"width{code}_beta          {beta:.4f}")
    print(f"width{code}_bandwidth_mhz {bandwidth / 1e6:.3f}")
    print(f"width{code}_null_ps       {null['null'] * 1e12:+.2f}")
    print(f"width{code}_null_fit_ps   {-pull / beta / (2 * math.pi * fosc) * 1e12:+.2f}")
    print(f"width{code}_pulse_ps      {null['width'] * 1e12:.1f}")
    print(f"width{code}_null_inside   {'yes' if inside else 'no'}")
    print(f"width{code}_drive_v       {null['drive']:.3f}")
    print(f"width{code}_common_v      {null['common']:.3f}")
    print(f"width{code}_ct_v          {null['ct']:.3f}")
    print(f"width{code}_threshold_v   {null['threshold']:.3f}")
    print(f"width{code}_spur_dbc      {spur:.1f}  harmonic {harmonic}, {edge} crossings")
    print(f"width{code}_spur_step_ps  {null['step'][1] * 1e12:+.2f}  crossing {null['step'][0]} of {RATIO}, {edge}")
    print(f"width{code}_phase_rad     {plus['phase']:+.4f} {minus['phase']:+.4f}  null {null['phase']:+.4f}")
    print(f"width{code}_crossing      {'rising' if null['rising'] else 'falling'}")
    print(f"width{code}_delay_ps      {null['delay'] * 1e12:.1f}")
    print(f"width{code}_amplitude_v   {null['amplitude']:.3f}")
    print(f"width{code}_power_uw      {null['power'] * 1e6:.1f}  ref_rx and injector")
    checks = {"beta": BETA_RANGE[0] <= beta <= BETA_RANGE[1], "drive": null["drive"] >= DRIVE_MIN,
              "null_inside": inside, "spur": spur <= SPUR_BUDGET}
    figures = {"width_code": code, "beta": beta, "bandwidth_mhz": bandwidth / 1e6,
               "pulse_ps": null["width"] * 1e12, "null_ps": null["null"] * 1e12, "drive_v": null["drive"],
               "spur_dbc": spur, "power_uw": null["power"] * 1e6}
    return checks, start, (null["width"], beta), figures


def other_code(setup, fosc, code, start):
    """Injection ratio and pulse width at a trim code, both runs started
    where the chosen code's first pulse meets its null."""
    beta, pull, plus, minus = ratio(setup, fosc, code, start)
    if not 0.0 < beta < 1.0:
        raise ValueError(f"beta {beta:.3f} is outside (0, 1)")
    width = (plus["width"] + minus["width"]) / 2
    print(f"width{code}_beta          {beta:.4f}")
    print(f"width{code}_pulse_ps      {width * 1e12:.1f}")
    print(f"width{code}_null_fit_ps   {-pull / beta / (2 * math.pi * fosc) * 1e12:+.2f}")
    return width, beta


def arguments():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(corner.corners()),
                        help="development run at this corner, outside signoff")
    parser.add_argument("--dir", help="run folder root of a development run")
    parser.add_argument("--codes", default=str(CHOSEN),
                        help="width codes to run, the reset code always among them")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--deck", default=str(DECK), help="bench deck")
    setup = parser.parse_args()
    setup.deck = Path(setup.deck)
    setup.signoff = setup.corner is None
    if setup.signoff:
        setup.dir, setup.header, setup.netlist, setup.supply, setup.corner = \
            corner.signoff_environment("injection")
    else:
        if not setup.dir:
            parser.error("--dir is needed with --corner")
        setup.dir = Path(setup.dir)
        setup.supply = corner.corners()[setup.corner]["vdd"]
    return setup


def main():
    setup = arguments()
    codes = [int(text) for text in setup.codes.split(",")]
    if CHOSEN not in codes:
        codes.insert(0, CHOSEN)

    waves, _ = simulate(setup, "free", 125e6, 0, 0, FREE_CYCLES)
    fosc = frequency(waves[0], waves[1], waves[0][-1] - 150e-9)
    free_rise = crossings(waves[0], waves[1], 0.0, "rise")
    print(f"free_running_ghz      {fosc / 1e9:.5f}")

    try:
        checks, start, point, figures = chosen_code(setup, fosc, free_rise, CHOSEN)
    except (ValueError, RuntimeError) as error:
        print(f"width{CHOSEN}_failed        {error}")
        return 1
    sweep = {CHOSEN: point}
    failed = []
    for code in (code for code in codes if code != CHOSEN):
        try:
            sweep[code] = other_code(setup, fosc, code, start)
        except (ValueError, RuntimeError) as error:
            print(f"width{code}_failed        {error}")
            failed.append(code)

    pairs = ", ".join(f"{sweep[code][0] * 1e12:.1f} ps: {sweep[code][1]:.3f}" for code in sorted(sweep))
    print(f"beta_against_width    {pairs}")
    judged = verdicts(checks, setup.corner)
    for name, (verdict, _) in judged.items():
        print(f"width{CHOSEN}_check_{name:<12s} {verdict}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    # Under signoff the rows judge the figures, and only a run that fails
    # fails the bench; outside it the budgets decide too.
    if setup.signoff:
        return 1 if failed else 0
    return 1 if failed or any(failing for _, failing in judged.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
