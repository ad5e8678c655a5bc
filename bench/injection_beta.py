#!/usr/bin/env python3
# ==============================================================================
# injection_beta.py         injection ratio from steady phase errors
# ==============================================================================
"""Run bench/injector.cir at one corner: free-running frequency first, then
each width code with the reference set slightly off fosc/32 in both signs."""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import corner  # noqa: E402
from measure import crossings, pulses  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "bench" / "injector.cir"
PARAMS = re.compile(r"^\.param fref=.*$", re.MULTILINE)

CYCLES = 32          # reference cycles a run
SETTLED = 10         # last pulses averaged
DRIFT = 0.05         # phase drift a reference cycle, rad
WINDOW = (2.5e-9, 0.3e-9)   # free-running stretch before a pulse, s
LOCKED = 0.01        # largest phase slope a cycle counted as locked, rad
CENTRED = 0.15       # largest mean phase counted as centred, rad
ATTEMPTS = 4         # recentring runs a width code
PULL = -0.25         # first guess of the pulse's own phase pull a cycle, rad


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
    if data.ndim != 2 or data.shape[1] != 6:
        raise ValueError(f"unexpected columns in {path}")
    return data.T


def read_power(text):
    match = re.search(r"^injector_power_w\s+(\S+)", text, re.MULTILINE)
    if not match:
        raise ValueError("injector power was not printed")
    return float(match.group(1))


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def simulate(setup, name, fref, inj, code):
    folder = corner.prepare(setup.dir / name, setup.corner, setup.seed)
    line = f".param fref={fref:.9e} inj={inj} w0={code & 1} w1={code >> 1} cycles={CYCLES}"
    deck = folder / "injector.cir"
    deck.write_text(PARAMS.sub(line, setup.deck.read_text(), count=1))
    text = corner.run(deck, folder)
    return read_waves(folder / "waves.txt"), read_power(text)


def steady(waves, supply):
    time, tank, gate, ref, _, _ = waves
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
    return {"phase": np.mean(phases), "slope": slope, "rising": rising, "period": np.mean(periods),
            "width": np.mean(width[-SETTLED:]), "delay": np.mean(delays), "amplitude": amplitude}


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


def measure(setup, fosc, code, centre):
    """Runs at centre +/- DRIFT, recentred on the pulse's own pull until both
    lock near the pulse centre."""
    for attempt in range(ATTEMPTS):
        runs = {}
        for sign in (1, -1):
            drift = centre + sign * DRIFT
            fref = fosc / (32 * (1 + drift / (2 * math.pi * 32)))
            name = f"w{code}_{attempt}{'p' if sign > 0 else 'n'}"
            waves, power = simulate(setup, name, fref, 1, code)
            runs[sign] = steady(waves, setup.supply) | {"drift": drift, "power": power}
        plus, minus = runs[1], runs[-1]
        if not (locked(plus) and locked(minus)):
            centre -= (plus["slope"] + minus["slope"]) / 2
            print(f"width{code}_attempt{attempt} not locked, slopes {plus['slope']:+.3f} {minus['slope']:+.3f}")
            continue
        beta, pull = fit(plus, minus)
        middle = (plus["phase"] + minus["phase"]) / 2
        if abs(middle) < CENTRED or attempt == ATTEMPTS - 1:
            return beta, pull, plus, minus
        print(f"width{code}_attempt{attempt} off centre by {middle:+.3f} rad")
        centre = -pull
    raise ValueError(f"width code {code} did not lock in {ATTEMPTS} attempts")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(corner.corners()))
    parser.add_argument("--dir", required=True, help="run folder root")
    parser.add_argument("--codes", default="0,1,2,3")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--fosc", type=float, help="free-running frequency (Hz) of an earlier run")
    parser.add_argument("--deck", default=str(DECK), help="bench deck (the stand-in or the oscillator cells)")
    setup = parser.parse_args()
    setup.dir = Path(setup.dir)
    setup.deck = Path(setup.deck)
    setup.supply = corner.corners()[setup.corner]["vdd"]

    if setup.fosc:
        fosc = setup.fosc
    else:
        waves, _ = simulate(setup, "free", 125e6, 0, 0)
        fosc = frequency(waves[0], waves[1], waves[0][-1] - 150e-9)
    print(f"free_running_ghz      {fosc / 1e9:.5f}")

    pull = PULL
    failed = []
    for code in (int(text) for text in setup.codes.split(",")):
        try:
            beta, pull, plus, minus = measure(setup, fosc, code, -pull)
            if not 0.0 < beta < 1.0:
                raise ValueError(f"beta {beta:.3f} is outside (0, 1)")
        except (ValueError, RuntimeError) as error:
            print(f"width{code}_failed        {error}")
            failed.append(code)
            continue
        bandwidth = -math.log(1 - beta) * (fosc / 32) / (2 * math.pi)
        middle = (plus["phase"] + minus["phase"]) / 2
        print(f"width{code}_beta          {beta:.4f}")
        print(f"width{code}_bandwidth_mhz {bandwidth / 1e6:.3f}")
        print(f"width{code}_pull_mhz      {pull * fosc / 32 / (2 * math.pi) / 1e6:+.3f}")
        print(f"width{code}_lag_free_ps   {-pull / beta / (2 * math.pi * fosc) * 1e12:.2f}")
        print(f"width{code}_phase_rad     {plus['phase']:+.4f} {minus['phase']:+.4f}  middle {middle:+.4f}")
        print(f"width{code}_crossing      {'rising' if plus['rising'] and minus['rising'] else 'falling in one run'}")
        print(f"width{code}_pulse_ps      {(plus['width'] + minus['width']) / 2 * 1e12:.1f}")
        print(f"width{code}_delay_ps      {(plus['delay'] + minus['delay']) / 2 * 1e12:.1f}")
        print(f"width{code}_amplitude_v   {(plus['amplitude'] + minus['amplitude']) / 2:.3f}")
        print(f"width{code}_power_uw      {(plus['power'] + minus['power']) / 2 * 1e6:.1f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
