#!/usr/bin/env python3
# ==============================================================================
# loop.py                   closed loop of the whole IP on transistors
# ==============================================================================
"""Closed-loop bench.  At the corner it measures the tuning near the lock code
and the pulse and strobe timing on the whole top level, presets the codes,
then runs the transistor loop with the logic in d_cosim and prints the lock
figures, the injection ratio from the decay of a reference phase step, the
spur and the analog power.

Under signoff the corner comes from SIGNOFF_HEADER, SIGNOFF_NETLIST,
SIGNOFF_DIR and SIGNOFF_VDD.  For development, --corner writes its own
header, and --behavioural swaps named cells for their stand-ins."""

import argparse
import json
import math
import re
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))

import loopdeck as deck  # noqa: E402
from model import cycles, measure  # noqa: E402

CELLS = ["bias", "dco_core", "fine_pair", "band_bank", "ref_rx", "injector", "div2", "div16",
         "bbpd", "out_buffer"]
TARGET = deck.RATIO * deck.F_REF
T_REF = 1 / deck.F_REF
KICK = 1e-9

# Tuning run: three segments, each settles then counts
SEGMENT = 20e-9
SETTLE = 8e-9

# Loop run
PHASE_ERROR = 50e-12
PULL_PPM = 1700
TIMING_TIME = 40e-9
PHASE_STEP = 20e-12
POLARITY_LSB = 4
STEP_TIME = 0.5e-6
STEP_CYCLES = 30
RUN_TIME = 1.2e-6
LAST_CYCLES = 50
LOCK_COUNT = 16
FAST_SHIFT = 2
TRACK_SHIFT = 5
FAST_CYCLES = 24
TRIM_CENTRE = 8
WIDTH_CODE = 0
TRIM_STEP = 2e-12
FIRST_PULSE = 8
ALIGN_TIME = 25e-9
PROBE_PULSE = "v(xtop.xinj.gate)"

PROBE_STROBE = "v(xtop.xbbpd.strobe)"


# ------------------------------------------------------------------------------
# Setting
# ------------------------------------------------------------------------------

class Setting:
    def __init__(self, args):
        if args.corner:
            import corner as corner_tools
            self.folder = Path(args.dir or ROOT / "build" / "dev" / f"loop_{args.corner}").resolve()
            corner_tools.prepare(self.folder, args.corner)
            self.header = self.folder / "header.spice"
            self.vdd = float(corner_tools.corners()[args.corner]["vdd"])
            self.corner = args.corner
            swapped = set(CELLS if args.behavioural == "all" else
                          [name for name in (args.behavioural or "").split(",") if name])
            unknown = swapped - set(CELLS)
            if unknown:
                raise SystemExit(f"unknown cells: {sorted(unknown)}")
            parts = [(ROOT / "bench" / "behavioural" if name in swapped else ROOT / "spice") / f"{name}.spice"
                     for name in CELLS]
            self.netlist = self.folder / "cells.spice"
            self.netlist.write_text("".join(part.read_text() for part in parts))
            self.behavioural = sorted(swapped)
        else:
            missing = [key for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
                       if not os.environ.get(key)]
            if missing:
                raise SystemExit(f"loop: {', '.join(missing)} not set; give --corner to run outside signoff")
            self.folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
            self.header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.corner = os.environ.get("SIGNOFF_CORNER", "?")
            self.behavioural = []
        self.cpu = {}

    def move_replica(self, shift):
        """Development runs only: the behavioural detector has no trim, so its
        replica is moved by the measured offset, as a tuned replica would be."""
        text = self.netlist.read_text()
        match = re.search(r"\.param replica=(\S+)", text)
        if not match:
            raise RuntimeError("behavioural bbpd has no replica parameter")
        value = float(match.group(1)) + shift
        self.netlist.write_text(text.replace(match.group(0), f".param replica={value:.4e}"))

    def run(self, name, text):
        self.cpu[name] = deck.run(self.folder / name, text)
        return self.folder / name / "wave.dat"


def fixed_codes(band, fine, gain=8, trim=TRIM_CENTRE, width=WIDTH_CODE, inj_en=0):
    codes = {}
    codes.update(deck.bits(band, deck.BAND))
    codes.update(deck.thermometer(fine))
    codes.update(deck.bits(gain, deck.GAIN))
    codes.update(deck.bits(trim, deck.TRIM))
    codes.update(deck.bits(width, deck.WIDTH))
    codes["inj_en"] = inj_en
    codes["div_rst"] = 0
    return codes


def tank_crossings(data):
    return measure.differential_crossings(data["time"], data["v(tankp)"], data["v(tankn)"], "rise")


# ------------------------------------------------------------------------------
# Tuning near the lock code
# ------------------------------------------------------------------------------

def tune(setting, band):
    """Frequencies at (band, fine 16), (band, fine 48) and (band + 1, fine 16)."""
    segments = [(band, 16), (band, 48), (min(band + 1, 63), 16)]
    changes = [(index * SEGMENT, fixed_codes(*segment)) for index, segment in enumerate(segments)][1:]
    text = deck.deck(f"tuning at band {band}", setting.header, setting.netlist, setting.vdd,
                     len(segments) * SEGMENT, [], KICK, codes=fixed_codes(*segments[0]), changes=changes,
                     save=["v(tankp)", "v(tankn)", "i(vdd)", "v(xtop.div32r)"])
    wave = setting.run(f"tune_band{band}", text)
    data = measure.read_wrdata(wave, ["v(tankp)", "v(tankn)", "i(vdd)", "v(xtop.div32r)"])
    rising = tank_crossings(data)
    frequency = []
    for index in range(len(segments)):
        window = (index * SEGMENT + SETTLE, (index + 1) * SEGMENT)
        frequency.append(measure.mean_frequency(rising, window))
    window = (SETTLE, SEGMENT)
    vdiff = data["v(tankp)"] - data["v(tankn)"]
    result = {
        "band": band,
        "f_fine16": frequency[0], "f_fine48": frequency[1], "f_next_band": frequency[2],
        "fine_step_hz": (frequency[0] - frequency[1]) / 32,
        "band_step_hz": frequency[0] - frequency[2],
        "amplitude_v": measure.amplitude(data["time"], vdiff, window),
        "power_w": measure.mean_power(data["time"], -data["i(vdd)"], setting.vdd, window),
        "first_crossing": float(rising[0]),
        "div32r_rising": [float(t) for t in measure.crossings(data["time"], data["v(xtop.div32r)"],
                                                             setting.vdd / 2, "rise", (0, SEGMENT))],
    }
    if result["fine_step_hz"] <= 0:
        raise RuntimeError(f"fine code 48 is not slower than 16 at band {band}: {result}")
    result["f_fine32"] = frequency[0] - 16 * result["fine_step_hz"]
    return result


def pull_ppm(setting):
    """Expected pull of the injection pulse; the stand-in switch has none."""
    return 0 if "injector" in setting.behavioural else PULL_PPM


def find_band(setting):
    """Band whose fine 32 lies nearest the free frequency that 32 x fREF
    needs under injection, from at most three tuning runs."""
    aim = TARGET * (1 + pull_ppm(setting) * 1e-6)
    band, seen = 32, {}
    for _ in range(3):
        result = seen[band] = tune(setting, band)
        if result["band_step_hz"] <= 0:
            raise RuntimeError(f"band {band + 1} is not slower than band {band}: {result}")
        move = round((result["f_fine32"] - aim) / result["band_step_hz"])
        following = min(max(band + move, 0), 63)
        if following == band or following in seen:
            break
        band = following
    best = min(seen.values(), key=lambda one: abs(one["f_fine32"] - aim))
    lock_code = 32 + (best["f_fine32"] - TARGET) / best["fine_step_hz"]
    if not 1 <= lock_code <= 62:
        raise RuntimeError(f"no band holds 32 x fREF inside the fine range: best {best}, code {lock_code:.2f}")
    best["lock_code"] = lock_code
    return best


# ------------------------------------------------------------------------------
# Pulse and strobe timing
# ------------------------------------------------------------------------------

def reference_edges(start, periods):
    """Rising edges from start, one period after another."""
    edges = [start]
    for period in periods:
        edges.append(edges[-1] + period)
    return np.array(edges)


def wrapped(value, span):
    """value moved into (-span/2, span/2]."""
    return (value + span / 2) % span - span / 2


def edge_delay(data, probe, edges, first, last, vdd, pulse=False):
    """Mean delay from each reference edge to the probe's next rising edge
    (or next pulse centre) over edges first..last."""
    window = (edges[first], edges[last])
    if pulse:
        times, _ = measure.pulses(data["time"], data[probe], vdd / 2, window)
    else:
        times = measure.crossings(data["time"], data[probe], vdd / 2, "rise", window)
    return float(np.mean([times[times > edge][0] - edge for edge in edges[first:last]]))


def timing(setting, tuning):
    """Delays from the reference edge to the injection pulse's centre and to
    the strobe, from a short run with injection on.  The pulse holds the tank
    crossing near its centre (the null), whichever crossing it is."""
    grid = T_REF / deck.RATIO
    code = int(round(tuning["lock_code"]))
    f_free = tuning["f_fine32"] - (code - 32) * tuning["fine_step_hz"]
    codes = fixed_codes(tuning["band"], code, inj_en=1)
    save = ["v(tankp)", "v(tankn)", "i(vdd)", "v(xtop.div32r)", PROBE_STROBE, PROBE_PULSE]
    count = int(TIMING_TIME / T_REF)
    edges = reference_edges(2e-9, [deck.RATIO / f_free] * count)
    text = deck.deck("pulse and strobe timing", setting.header, setting.netlist, setting.vdd,
                     edges[-1] + 1e-9, edges, KICK, codes=codes, save=save)
    data = measure.read_wrdata(setting.run("timing", text), save)
    pulse_delay = edge_delay(data, PROBE_PULSE, edges, 1, count, setting.vdd, pulse=True)
    strobe_delay = edge_delay(data, PROBE_STROBE, edges, 1, count, setting.vdd)
    return {"null": wrapped(pulse_delay, grid), "pulse_delay": pulse_delay, "strobe_delay": strobe_delay}


# ------------------------------------------------------------------------------
# Presets and alignment
# ------------------------------------------------------------------------------

def presets(setting, tuning, trim_step):
    """Codes of the loop run, before its reference start is known.  The
    pulse delays the tank a little at every edge, which the FTL takes up by
    a higher free frequency; PULL_PPM is that shift as measured in the loop
    at tt, and the start sits POLARITY_LSB above the code it gives."""
    guess = tuning["lock_code"] - pull_ppm(setting) * 1e-6 * TARGET / tuning["fine_step_hz"]
    start_code = guess + POLARITY_LSB
    fine = int(math.floor(start_code))
    return {"start_code": start_code, "guess_code": guess, "fine": fine,
            "frac": int(round((start_code - fine) * 1024)) % 1024,
            "band": tuning["band"], "trim": TRIM_CENTRE, "trim_step": trim_step}


def align(setting, preset, found_timing):
    """Place the reference for the loop run.

    The loop deck runs first without a reference for ALIGN_TIME; up to the
    reference start the loop run is the same simulation.  The tank then runs
    free at the preset code until the logic enters TRACK, FIRST_PULSE edges
    after the reference starts.  The reference is placed so that at that edge
    a rising tank crossing sits PHASE_ERROR ahead of the lock position and,
    among those places, so that div32r rises next to the strobe once locked.
    What the trim cannot take up stays as a strobe offset."""
    vvp = build_logic(setting, preset)
    save = ["v(tankp)", "v(tankn)", "v(xtop.div32r)"]
    text = deck.deck("closed loop, reference held", setting.header, setting.netlist, setting.vdd, ALIGN_TIME,
                     [], KICK, cosim=cosim_lines(vvp, setting.vdd), save=save)
    wave = setting.run("align", text)
    data = measure.read_wrdata(wave, save)
    rising = tank_crossings(data)
    period = 1 / measure.mean_frequency(rising, (ALIGN_TIME - 15e-9, ALIGN_TIME))
    last = float(rising[-1])
    divider = float(measure.crossings(data["time"], data["v(xtop.div32r)"], setting.vdd / 2, "rise",
                                      (ALIGN_TIME - T_REF - 1e-9, ALIGN_TIME))[-1]) - last
    grid = T_REF / deck.RATIO
    lock = found_timing["null"]
    strobe = found_timing["strobe_delay"]

    def ref_start(j):
        return last + j * period - lock + PHASE_ERROR + FIRST_PULSE * (deck.RATIO * period - T_REF)

    # div32r minus strobe once locked: div32r follows the crossing `divider`
    # after the last one, which then sits on the lock position
    def offset(j):
        return (divider - j * grid + lock - strobe + T_REF / 2) % T_REF - T_REF / 2

    earliest = math.ceil((ALIGN_TIME + 1e-9 - last) / period)
    j = min(range(earliest, earliest + deck.RATIO), key=lambda one: abs(offset(one)))
    residual = offset(j)
    if "bbpd" in setting.behavioural:
        setting.move_replica(residual)
        residual = 0.0
    trim = min(max(TRIM_CENTRE + round(residual / preset["trim_step"]), 0), 15)
    return dict(preset, ref_start=ref_start(j), trim=trim, residual_s=residual, lock_position=lock,
                free_period=period, strobe_offset_s=residual - (trim - TRIM_CENTRE) * preset["trim_step"])


# ------------------------------------------------------------------------------
# Loop run
# ------------------------------------------------------------------------------

LOOP_SAVE = ["v(tankp)", "v(tankn)", "i(vdd)", "v(locked)", "v(code)", "v(xtop.div32r)", "v(early)",
             "v(inj_en)", PROBE_STROBE]
LOGIC_IN = ["clk_logic", "rstn", "early"] + deck.PHASE
LOGIC_OUT = deck.BAND + deck.FINE + deck.GAIN + deck.TRIM + deck.WIDTH + ["inj_en", "div_rst_logic", "locked"]


def cosim_lines(vvp, vdd):
    digital_in = [f"d_{name}" for name in LOGIC_IN]
    digital_out = [f"d_{name}" for name in LOGIC_OUT]
    return "\n".join([
        f"Vrstn rstn 0 PWL(0 0 10p 0 20p {vdd})",
        "Vdivrst div_rst 0 0",
        "Rdivrst div_rst_logic 0 100k",
        "Clocked locked 0 5f",
        "alogic_in [" + " ".join(LOGIC_IN) + "]\n+ [" + " ".join(digital_in) + "] to_digital",
        "alogic\n" + deck.wrap(["["] + digital_in + ["]"]) + "\n" + deck.wrap(["["] + digital_out + ["]"])
        + "\n+ logic",
        "alogic_out\n" + deck.wrap(["["] + digital_out + ["]"]) + "\n" + deck.wrap(["["] + LOGIC_OUT + ["]"])
        + "\n+ to_analog",
        f".model to_digital adc_bridge (in_low={vdd / 2} in_high={vdd / 2} rise_delay=1e-12 fall_delay=1e-12)",
        f".model to_analog dac_bridge (out_low=0 out_high={vdd} t_rise=50e-12 t_fall=50e-12)",
        f'.model logic d_cosim simulation="ivlng" sim_args=["{vvp}"]',
    ])


def build_logic(setting, preset):
    folder = setting.folder / "logic"
    folder.mkdir(parents=True, exist_ok=True)
    defines = [f"-DPRESET_BAND={preset['band']}", f"-DPRESET_FINE={preset['fine']}",
               f"-DPRESET_FRAC={preset['frac']}", f"-DPRESET_GAIN=8", f"-DPRESET_TRIM={preset['trim']}",
               f"-DPRESET_WIDTH={WIDTH_CODE}", f"-DLOCK_COUNT={LOCK_COUNT}", f"-DFTL_SHIFT={FAST_SHIFT}",
               f"-DFTL_SHIFT_LATE={TRACK_SHIFT}", f"-DLATE_CYCLE={FAST_CYCLES}", "-DFAST_CONFIG"]
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    vvp = folder / "hodpulse_cosim.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-s", "hodpulse_cosim", *defines, "-o", str(vvp),
                           *sources, str(ROOT / "bench" / "cosim" / "hodpulse_cosim.sv")],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise RuntimeError(f"iverilog failed: {done.stderr[-2000:]}")
    return vvp


def loop_run(setting, preset):
    vvp = build_logic(setting, preset)
    periods = []
    start = preset["ref_start"]
    count = int((RUN_TIME - start) / T_REF)
    edges = start + np.arange(count) * T_REF
    edges[edges > start + STEP_TIME] += PHASE_STEP
    save = LOOP_SAVE
    code_probe = "Bcode code 0 V = (" + "+".join(f"v({name})" for name in deck.FINE) + f")/{setting.vdd}"
    text = deck.deck("closed loop", setting.header, setting.netlist, setting.vdd, RUN_TIME, edges, KICK,
                     cosim=cosim_lines(vvp, setting.vdd), save=save, extra=code_probe)
    wave = setting.run("loop", text)
    return wave, edges


def figures(setting, wave, edges, tuning, preset):
    """Lock figures over the last LAST_CYCLES reference cycles, the injection
    ratio from the decay of the reference phase step, and the pull that the
    FTL took up."""
    data = measure.read_wrdata(wave, LOOP_SAVE)
    time = data["time"]
    rising = tank_crossings(data)
    grid = T_REF / deck.RATIO
    error, _, _ = cycles.cycle_phase(rising, edges)
    error = wrapped(error - preset["lock_position"], grid)

    # lock over the last cycles
    window_edges = edges[-LAST_CYCLES - 1:]
    window = (window_edges[0], window_edges[-1])
    last = error[-LAST_CYCLES:]
    frequency = cycles.locked_frequency(rising, window_edges)
    in_window = (time >= window[0]) & (time <= window[1])
    asserted = bool(np.all(data["v(locked)"][in_window] > setting.vdd / 2))
    verdict = measure.lock_verdict(last * 1e12, frequency, TARGET, asserted)

    # step response and pull
    step = int(np.searchsorted(edges, edges[0] + STEP_TIME + PHASE_STEP / 2))
    try:
        beta = cycles.decay_ratio(error[step:step + STEP_CYCLES], float(np.mean(last)))
    except ValueError:
        if verdict["lock"]:
            raise
        beta = None
    code = float(np.mean(data["v(code)"][in_window]))
    pull = (tuning["lock_code"] - code) * tuning["fine_step_hz"]

    # spur, power, amplitude
    window_rising = rising[(rising >= window[0]) & (rising <= window[1])]
    tie = measure.tie(window_rising, TARGET)
    _, spur = measure.spur_dbc(tie, TARGET, deck.F_REF, harmonics=range(1, deck.RATIO // 2))
    power = measure.mean_power(time, -data["i(vdd)"], setting.vdd, window)
    amplitude = measure.amplitude(time, data["v(tankp)"] - data["v(tankn)"], window)
    track = measure.crossings(time, data["v(inj_en)"], setting.vdd / 2, "rise")[0]
    first_pulse = int(np.searchsorted(edges, track))
    return {
        "locked": int(bool(verdict["lock"])),
        "lock_asserted": int(asserted),
        "phase_error_max_ps": float(np.max(np.abs(last)) * 1e12),
        "phase_error_mean_ps": float(np.mean(last) * 1e12),
        "frequency_error_ppm": (frequency / TARGET - 1) * 1e6,
        "beta": beta,
        "fine_code_start": preset["start_code"],
        "fine_code_mean": code,
        "pull_mhz": pull / 1e6,
        "first_pulse_edge": first_pulse,
        "start_phase_error_ps": float(error[first_pulse - 1] * 1e12),
        "ref_spur_dbc": spur,
        "analog_power_mw": power * 1e3,
        "dco_amplitude_v": amplitude,
    }


def plot(folder, wave, edges, lock):
    """Lock transient: phase error per reference cycle and the fine code."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    data = measure.read_wrdata(wave, LOOP_SAVE)
    rising = tank_crossings(data)
    mean_error, _, _ = cycles.cycle_phase(rising, edges)
    grid = T_REF / deck.RATIO
    error = ((mean_error - lock + grid / 2) % grid - grid / 2) * 1e12
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.2), sharex=True, dpi=100)
    top.plot(edges[:-1] * 1e6, error, lw=1)
    top.axhline(12.5, color="grey", lw=0.6, ls="--")
    top.axhline(-12.5, color="grey", lw=0.6, ls="--")
    top.set_ylabel("phase error (ps)")
    bottom.plot(data["time"] * 1e6, data["v(code)"], lw=1, label="fine code")
    bottom.plot(data["time"] * 1e6, data["v(locked)"] / data["v(locked)"].max() * 4 + data["v(code)"].min() - 6,
                lw=1, label="locked")
    bottom.set_xlabel("time (us)")
    bottom.set_ylabel("fine code")
    bottom.legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    figure.savefig(folder / "lock_transient.png")
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="development run at this corner, outside signoff")
    parser.add_argument("--dir", help="run folder for a development run")
    parser.add_argument("--behavioural", help="'all' or a comma list of cells to swap for stand-ins")
    parser.add_argument("--stages", default="tune,loop")
    args = parser.parse_args()
    setting = Setting(args)
    stages = args.stages.split(",")
    found = {}
    found["tuning"] = find_band(setting)
    found["timing"] = timing(setting, found["tuning"])
    if "loop" in stages:
        preset = align(setting, presets(setting, found["tuning"], TRIM_STEP), found["timing"])
        found["preset"] = preset
        wave, edges = loop_run(setting, preset)
        found["loop"] = figures(setting, wave, edges, found["tuning"], preset)
    found["cpu_s"] = setting.cpu
    (setting.folder / "found.json").write_text(json.dumps(found, indent=2))

    printed = {"dco_amplitude_v": found["tuning"]["amplitude_v"],
               "free_amplitude_v": found["tuning"]["amplitude_v"],
               "fine_step_khz": found["tuning"]["fine_step_hz"] / 1e3,
               "band": found["tuning"]["band"],
               "free_lock_code": found["tuning"]["lock_code"],
               "cpu_s": sum(setting.cpu.values())}
    if "loop" in found:
        printed.update(found["loop"])
        printed["strobe_offset_ps"] = found["preset"]["strobe_offset_s"] * 1e12
        plot(setting.folder, wave, edges, preset["lock_position"])
    lines = [f"{name} = {value:.6g}" for name, value in printed.items() if value is not None]
    (setting.folder / "figures.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    if "loop" in found and found["loop"]["beta"] is None:
        print("loop: not locked, so the step response gives no injection ratio", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
