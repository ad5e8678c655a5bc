#!/usr/bin/env python3
# ==============================================================================
# loop.py                   closed loop of the whole IP on transistors
# ==============================================================================
"""Closed-loop bench, in two runs at each corner.

The settling run has the behavioural oscillator and dividers, fitted to the
transistor tuning run at the corner, every other block on transistors and the
logic in d_cosim; it starts near lock with a phase error and gives lock and
the settled codes.  The transistor run has every block on transistors, starts
in lock from those codes and runs twelve reference cycles: six in steady lock
(count, phase, spur, power), then a reference phase step (sign and injection
ratio).  loop.locked is 1 only when both runs pass.  --whole runs the single
1.2 us transistor loop instead (make loop).

Under signoff the corner comes from SIGNOFF_HEADER, SIGNOFF_NETLIST,
SIGNOFF_DIR and SIGNOFF_VDD.  For development, --corner writes its own
header, and --behavioural swaps named cells for their stand-ins."""

import argparse
import json
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))

import loopdeck as deck  # noqa: E402
import cycles  # noqa: E402
import fitted  # noqa: E402
import measure  # noqa: E402
from cycles import wrapped  # noqa: E402

CELLS = ["bias", "tap_reg", "dco_core", "fine_pair", "band_bank", "ref_rx", "injector", "div2",
         "div16", "bbpd", "out_buffer"]
TARGET = deck.RATIO * deck.F_REF
T_REF = 1 / deck.F_REF
GRID = T_REF / deck.RATIO
KICK = 1e-9

# Tuning run: segments that each settle, then count
SEGMENT = 20e-9
SETTLE = 8e-9

# Presets and alignment
PHASE_ERROR = -40e-12
HOLD_MARGIN = 8e-12
HOLD_CYCLES = 20
NULL_CYCLES = 4
NULL_SPREAD = 2e-12
NULL_MATCH = 1e-12
NULL_ATTEMPTS = 8
BETA_GUESS = 0.2
POLARITY_LSB = -2
LOCK_COUNT = 16
FAST_SHIFT = 2
TRACK_SHIFT = 5
FAST_CYCLES = 24
TRIM_CENTRE = 8
TRIM_TOP = 15
WIDTH_CODE = 0
TRIM_STEP = 2e-12
FIRST_PULSE = 8
ALIGN_TIME = 25e-9
LOCK_WINDOW = 12.5e-12
PROBE_PULSE = "v(xtop.xinj.gate)"
PROBE_STROBE = "v(xtop.xbbpd.strobe)"

# Settling run
SETTLE_TIME = 1.0e-6
LAST_CYCLES = 50

# Transistor run
# The transistor tank's frequency still moves by 600 ppm until about 30 ns
# after the kick, so its period is read over 25 to 50 ns.
TRANSISTOR_ALIGN = 50e-9
STEADY_CYCLES = 6
AFTER_STEP = 6
PHASE_STEP = 20e-12

# Whole transistor loop (make loop)
WHOLE_TIME = 1.2e-6
WHOLE_STEP = 0.5e-6
STEP_CYCLES = 30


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
            import corner as corner_tools
            self.folder, self.header, self.netlist, self.vdd, self.corner = \
                corner_tools.signoff_environment("loop")
            self.behavioural = []
        self.cpu = {}

    def move_replica(self, netlist, shift):
        """Development runs only: the behavioural detector has no trim, so its
        replica is moved by the measured offset, as a tuned replica would be."""
        text = netlist.read_text()
        match = re.search(r"\.param replica=(\S+)", text)
        if not match:
            raise RuntimeError("behavioural bbpd has no replica parameter")
        value = float(match.group(1)) + shift
        netlist.write_text(text.replace(match.group(0), f".param replica={value:.4e}"))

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

def tune(setting, netlist, band, name, next_band=True):
    """Frequencies at (band, fine 16), (band, fine 48) and, with next_band,
    (band + 1, fine 16); amplitude, power and the place of div32r on the
    tank's grid at the first."""
    segments = [(band, 16), (band, 48)] + ([(min(band + 1, 63), 16)] if next_band else [])
    changes = [(index * SEGMENT, fixed_codes(*segment)) for index, segment in enumerate(segments)][1:]
    save = ["v(tankp)", "v(tankn)", "i(vdd)", "v(xtop.div32r)"]
    text = deck.deck(f"tuning at band {band}", setting.header, netlist, setting.vdd,
                     len(segments) * SEGMENT, [], KICK, codes=fixed_codes(*segments[0]), changes=changes,
                     save=save)
    data = measure.read_wrdata(setting.run(name, text), save)
    rising = tank_crossings(data)
    frequency = [measure.mean_frequency(rising, (index * SEGMENT + SETTLE, (index + 1) * SEGMENT))
                 for index in range(len(segments))]
    window = (SETTLE, SEGMENT)
    vdiff = data["v(tankp)"] - data["v(tankn)"]
    result = {
        "band": band,
        "f_fine16": frequency[0], "f_fine48": frequency[1],
        "fine_step_hz": (frequency[0] - frequency[1]) / 32,
        "amplitude_v": measure.amplitude(data["time"], vdiff, window),
        "power_w": measure.mean_power(data["time"], -data["i(vdd)"], setting.vdd, window),
    }
    result["supply_a"] = result["power_w"] / setting.vdd
    result.update(divider_place(data, rising, setting.vdd))
    if result["fine_step_hz"] <= 0:
        raise RuntimeError(f"fine code 48 is not slower than 16 at band {band}: {result}")
    result["f_fine32"] = frequency[0] - 16 * result["fine_step_hz"]
    if next_band:
        result["f_next_band"] = frequency[2]
        result["band_step_hz"] = frequency[0] - frequency[2]
    return result


def divider_place(data, rising, vdd):
    """Place of div32r on the tank's grid over the two fine segments, and
    its coherence; a divider that misses or adds counts has no place."""
    divider = np.concatenate([
        measure.crossings(data["time"], data["v(xtop.div32r)"], vdd / 2, "rise",
                          (index * SEGMENT + SETTLE, (index + 1) * SEGMENT)) for index in (0, 1)])
    coherence = cycles.grid_coherence(rising, divider)
    try:
        place = cycles.grid_phase(rising, divider)[0]
    except ValueError:
        place = None
    return {"divider_phase": place, "divider_coherence": coherence}


def find_band(setting):
    """Band whose fine 32 lies nearest 32 x fREF, from at most three tuning
    runs on the netlist.  With the tank held at the pulse's null the FTL
    settles at the free-running code for 32 x fREF."""
    aim = TARGET
    band, seen = 32, {}
    for _ in range(3):
        result = seen[band] = tune(setting, setting.netlist, band, f"tune_band{band}")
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


def edge_delay(data, probe, edges, first, last, vdd, pulse=False):
    """Mean delay from each reference edge to the probe's next rising edge
    (or next pulse centre) over edges first..last."""
    window = (edges[first], edges[last])
    if pulse:
        times, _ = measure.pulses(data["time"], data[probe], vdd / 2, window)
    else:
        times = measure.crossings(data["time"], data[probe], vdd / 2, "rise", window)
    return float(np.mean([times[times > edge][0] - edge for edge in edges[first:last]]))


def hold_run(setting, netlist, tuning, name):
    """Injection on at the free-running code nearest 32 x fREF, with the
    reference at that code's free-running frequency over 32, so the tank
    settles where a pulse corrects nothing."""
    code = int(round(tuning["lock_code"]))
    f_free = tuning["f_fine32"] - (code - 32) * tuning["fine_step_hz"]
    codes = fixed_codes(tuning["band"], code, inj_en=1)
    save = ["v(tankp)", "v(tankn)", "i(vdd)", "v(xtop.div32r)", PROBE_STROBE, PROBE_PULSE]
    edges = reference_edges(2e-9, [deck.RATIO / f_free] * HOLD_CYCLES)
    text = deck.deck("pulse and strobe timing, tank held", setting.header, netlist, setting.vdd,
                     edges[-1] + 1e-9, edges, KICK, codes=codes, save=save)
    data = measure.read_wrdata(setting.run(name, text), save)
    centres, _ = measure.pulses(data["time"], data[PROBE_PULSE], setting.vdd / 2)
    return data, edges, centres, 1 / f_free


def timing(setting, tuning):
    """Delays from the reference edge to the injection pulse's centre and to
    the strobe, the pulse's null and the sampler's balance point, on the
    transistors.  The null is the place, taken from the pulse centre, at
    which the tank is held with the reference at its free-running frequency
    over 32.

    The loop is aimed HOLD_MARGIN early of the null.  The coupled switch
    holds the stand-in only to about 5 ps late of its null, and the sampler
    decides about 5 ps later in the loop than the balance testbench gives,
    so a loop aimed at the null itself slips."""
    data, edges, centres, period = hold_run(setting, setting.netlist, tuning, "hold")
    pulse_delay = edge_delay(data, PROBE_PULSE, edges, 1, HOLD_CYCLES, setting.vdd, pulse=True)
    strobe_delay = edge_delay(data, PROBE_STROBE, edges, 1, HOLD_CYCLES, setting.vdd)
    null = cycles.held_offset(tank_crossings(data), centres, period, NULL_CYCLES, NULL_SPREAD)
    balance = 0.0 if "bbpd" in setting.behavioural else sampler_balance(setting)
    return {"lock": wrapped(pulse_delay + null - HOLD_MARGIN, GRID), "null": null, "pulse_delay": pulse_delay,
            "strobe_delay": strobe_delay, "balance": balance}


def match_null(setting, params, tuning, found_timing):
    """Stand-in core detuned until it is held at the transistors' null.

    The stand-in lacks the transistor core's response to the pulse, so at
    the same code a pulse moves it by a different amount.  Its free
    frequency is shifted by the share that makes up that difference, so the
    settling run settles at the code and place where the transistors
    would.  A stand-in that slips is moved by its slip rate first."""
    transistor_text = setting.netlist.read_text()
    share, history, held = 0.0, [], []
    for attempt in range(NULL_ATTEMPTS):
        netlist = setting.folder / f"mixed_null{attempt}.spice"
        netlist.write_text(fitted.mixed_netlist(transistor_text,
                                                fitted.detune(params, share, tuning["f_fine32"]),
                                                setting.vdd))
        data, _, centres, period = hold_run(setting, netlist, tuning, f"hold_stand_in{attempt}")
        rising = tank_crossings(data)
        try:
            offset = cycles.held_offset(rising, centres, period, NULL_CYCLES, NULL_SPREAD)
        except ValueError:
            rate = cycles.slip_rate(rising, centres, period)
            history.append({"share": share, "slip_ps": rate * 1e12})
            share += rate / T_REF
            continue
        error = offset - found_timing["null"]
        history.append({"share": share, "offset_ps": offset * 1e12})
        if abs(error) <= NULL_MATCH:
            return netlist, {"share_ppm": share * 1e6, "offset_ps": offset * 1e12, "history": history}
        held.append((share, offset))
        if len(held) >= 2 and held[-1][1] != held[-2][1]:
            slope = (held[-1][0] - held[-2][0]) / (held[-1][1] - held[-2][1])
        else:
            slope = -BETA_GUESS / T_REF
        share -= error * slope
    raise RuntimeError(f"the stand-in was not held at the null in {NULL_ATTEMPTS} runs: {history}")


def sampler_balance(setting):
    """div32r minus strobe at which the StrongARM decides either way, at
    trim code 8, from the circuit of the balance testbench (bbpd_meta) and
    a bisection of 14 steps on the div32r edge."""
    circuit = (ROOT / "bench" / "bbpd_meta.cir").read_text().split("\n.control")[0]
    for old, new in ((".include header.spice", f".include {setting.header}"),
                     (".include spice/bbpd.spice", f".include {setting.netlist}")):
        if old not in circuit:
            raise RuntimeError(f"bbpd_meta.cir has no line {old}")
        circuit = circuit.replace(old, new)
    control = """
.control
set noaskquit
tran 0.5p 2.95n 0 1p
let half = v(vdd)[0] / 2
meas tran tstb WHEN v(xpd.strobe)=$&half RISE=1
meas tran tdv WHEN v(div32r)=$&half RISE=1
let lo = tstb - (tdv - 1.3e-9) - 100e-12
let hi = tstb - (tdv - 1.3e-9) + 150e-12
set lov = "$&lo"
set hiv = "$&hi"
repeat 14
  let mid = ($lov + $hiv) / 2
  set midv = "$&mid"
  alterparam tdiv = $midv
  reset
  tran 0.5p 2.95n 0 1p
  let half = v(vdd)[0] / 2
  meas tran qend FIND v(xpd.q) AT=2.9n
  if qend > half
    set lov = "$midv"
  else
    set hiv = "$midv"
  end
end
let balance = ($lov + $hiv) / 2
alterparam tdiv = $&balance
reset
tran 0.5p 2.95n 0 1p
let half = v(vdd)[0] / 2
meas tran strobe_at_balance WHEN v(xpd.strobe)=$&half RISE=1
meas tran div32r_at_balance WHEN v(div32r)=$&half RISE=1
.endc
.end
"""
    folder = setting.folder / "balance"
    setting.cpu["balance"] = deck.run(folder, "* sampler balance\n" + circuit + control, wave=False)
    found = measure.read_measures((folder / "run.log").read_text(),
                                  ["strobe_at_balance", "div32r_at_balance"])
    return found["div32r_at_balance"] - found["strobe_at_balance"]


# ------------------------------------------------------------------------------
# Presets and alignment
# ------------------------------------------------------------------------------

def presets(setting, tuning):
    """Codes of the settling run, before its reference start is known.  The
    start sits POLARITY_LSB from the free-running code for 32 x fREF, on the
    fast side, and the tank starts PHASE_ERROR from the aim.  A slow
    tank, or one that starts late of the null, lies where the pulse delays
    it more than it corrects, and slips a whole tank period, which moves
    div32r off the strobe for good."""
    guess = tuning["lock_code"]
    return code_preset(guess + POLARITY_LSB, tuning["band"], TRIM_CENTRE, PHASE_ERROR,
                       shift=FAST_SHIFT, fast_cycles=FAST_CYCLES, guess_code=guess)


def code_preset(code, band, trim, phase_error, shift, fast_cycles, **more):
    fine = int(math.floor(code))
    return dict(more, start_code=code, fine=fine, frac=int(round((code - fine) * 1024)) % 1024, band=band,
                trim=trim, phase_error=phase_error, shift=shift, fast_cycles=fast_cycles)


def align(setting, netlist, preset, found_timing, name, align_time, trim_free=True, first_pulse=FIRST_PULSE):
    """Place the reference for a loop run.

    The loop deck runs first without a reference for align_time; up to the
    reference start the loop run is the same simulation.  The tank then runs
    free at the preset code until the logic enters TRACK, and the first pulse
    belongs to the reference edge first_pulse after the start.  The reference
    is placed so that at that edge a rising tank crossing sits
    preset["phase_error"] behind the lock position
    and, among those places, so that div32r rises next to the strobe once
    locked.  With trim_free the trim takes up what it can of the rest, which
    stays as a strobe offset; otherwise the preset's trim is kept."""
    vvp = build_logic(setting, preset, name)
    save = ["v(tankp)", "v(tankn)", "v(xtop.div32r)"]
    text = deck.deck("closed loop, reference held", setting.header, netlist, setting.vdd, align_time,
                     [], KICK, cosim=cosim_lines(vvp, setting.vdd), save=save)
    data = measure.read_wrdata(setting.run(name + "_align", text), save)
    rising = tank_crossings(data)
    period = 1 / measure.mean_frequency(rising, (align_time / 2, align_time))
    last = float(rising[-1])
    divider = measure.crossings(data["time"], data["v(xtop.div32r)"], setting.vdd / 2, "rise",
                                (align_time - T_REF - 1e-9, align_time), minimum=0)
    lock = found_timing["lock"]
    strobe = found_timing["strobe_delay"] + found_timing["balance"]

    def ref_start(j):
        return (last + j * period - lock - preset["phase_error"]
                + first_pulse * (deck.RATIO * period - T_REF))

    # div32r minus the sampler's decision point once locked: div32r follows
    # the crossing `divider` after the last one, which then sits on the lock
    # position
    def offset(j):
        return (divider[-1] - last - j * GRID + lock - strobe + T_REF / 2) % T_REF - T_REF / 2

    # A divider that gives no div32r leaves nothing to place it by; the run
    # then goes on and its counts show the failure.
    earliest = math.ceil((align_time + 1e-9 - last) / period)
    if not divider.size:
        return dict(preset, ref_start=ref_start(earliest), residual_s=None, lock_position=lock,
                    pulse_delay=found_timing["pulse_delay"], free_period=period, strobe_offset_s=None)
    j = min(range(earliest, earliest + deck.RATIO), key=lambda one: abs(offset(one)))
    residual = offset(j)
    if "bbpd" in setting.behavioural:
        setting.move_replica(netlist, residual)
        residual = 0.0
    trim = preset["trim"]
    if trim_free:
        trim = min(max(TRIM_CENTRE + round(residual / TRIM_STEP), 0), TRIM_TOP)
    return dict(preset, ref_start=ref_start(j), trim=trim, residual_s=residual, lock_position=lock,
                pulse_delay=found_timing["pulse_delay"], free_period=period,
                strobe_offset_s=residual - (trim - TRIM_CENTRE) * TRIM_STEP)


# ------------------------------------------------------------------------------
# Loop runs
# ------------------------------------------------------------------------------

LOOP_SAVE = ["v(tankp)", "v(tankn)", "i(vdd)", "v(locked)", "v(code)", "v(xtop.div32r)", "v(early)",
             "v(inj_en)", PROBE_STROBE, PROBE_PULSE]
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


def build_logic(setting, preset, name):
    folder = setting.folder / f"logic_{name}"
    folder.mkdir(parents=True, exist_ok=True)
    defines = [f"-DPRESET_BAND={preset['band']}", f"-DPRESET_FINE={preset['fine']}",
               f"-DPRESET_FRAC={preset['frac']}", "-DPRESET_GAIN=8", f"-DPRESET_TRIM={preset['trim']}",
               f"-DPRESET_WIDTH={WIDTH_CODE}", f"-DLOCK_COUNT={LOCK_COUNT}", f"-DFTL_SHIFT={preset['shift']}",
               "-DFAST_CONFIG"]
    if preset["fast_cycles"]:
        defines += [f"-DFTL_SHIFT_LATE={TRACK_SHIFT}", f"-DLATE_CYCLE={preset['fast_cycles']}"]
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    vvp = folder / "hodpulse_cosim.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-s", "hodpulse_cosim", *defines, "-o", str(vvp),
                           *sources, str(ROOT / "bench" / "cosim" / "hodpulse_cosim.sv")],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise RuntimeError(f"iverilog failed: {done.stderr[-2000:]}")
    return vvp


def loop_run(setting, netlist, preset, name, count, step_edge=None):
    """Loop deck with count reference edges from the preset's start; edges
    from step_edge on come PHASE_STEP late."""
    vvp = build_logic(setting, preset, name)
    edges = preset["ref_start"] + np.arange(count) * T_REF
    if step_edge is not None:
        edges[step_edge:] += PHASE_STEP
    code_probe = "Bcode code 0 V = (" + "+".join(f"v({bit})" for bit in deck.FINE) + f")/{setting.vdd}"
    text = deck.deck("closed loop", setting.header, netlist, setting.vdd, edges[-1] + GRID, edges, KICK,
                     cosim=cosim_lines(vvp, setting.vdd), save=LOOP_SAVE, extra=code_probe)
    wave = setting.run(name, text)
    return measure.read_wrdata(wave, LOOP_SAVE), edges


def cycle_errors(data, edges, preset, vdd):
    """Mean phase error of every reference cycle against the lock position
    (the aim, HOLD_MARGIN early of the null),
    the error just before the next pulse, and the index of the reference
    edge whose pulse comes first.  inj_en rises after a reference edge but
    can still let that edge's pulse through, so the pulse itself is found."""
    rising = tank_crossings(data)
    error, _, before = cycles.cycle_phase(rising, edges)
    centres, _ = measure.pulses(data["time"], data[PROBE_PULSE], vdd / 2)
    first = int(np.argmin(np.abs(edges - (centres[0] - preset["pulse_delay"]))))
    lock = preset["lock_position"]
    return rising, wrapped(error - lock, GRID), wrapped(before - lock, GRID), first


def window_spur(rising, window):
    """Largest reference spur of the crossings inside the window."""
    inside = rising[(rising >= window[0]) & (rising <= window[1])]
    return measure.spur_dbc(measure.tie(inside, TARGET), TARGET, deck.F_REF,
                            harmonics=range(1, deck.RATIO // 2))[1]


def settling_figures(setting, data, edges, preset):
    """Lock over the last LAST_CYCLES reference cycles, and the settled codes."""
    time = data["time"]
    rising, error, before, first_pulse = cycle_errors(data, edges, preset, setting.vdd)
    window_edges = edges[-LAST_CYCLES - 1:]
    window = (window_edges[0], window_edges[-1])
    last = error[-LAST_CYCLES:]
    frequency = cycles.locked_frequency(rising, window_edges)
    inside = (time >= window[0]) & (time <= window[1])
    asserted = bool(np.all(data["v(locked)"][inside] > setting.vdd / 2))
    verdict = measure.lock_verdict(last * 1e12, frequency, TARGET, asserted)
    return {
        "locked": int(bool(verdict["lock"])),
        "lock_asserted": int(asserted),
        "phase_error_max_ps": float(np.max(np.abs(last)) * 1e12),
        "phase_error_mean_ps": float(np.mean(last) * 1e12),
        "phase_error_before_ps": float(np.mean(before[-LAST_CYCLES:]) * 1e12),
        "frequency_error_ppm": (frequency / TARGET - 1) * 1e6,
        "fine_code_start": preset["start_code"],
        "fine_code_mean": float(np.mean(data["v(code)"][inside])),
        "first_pulse_edge": first_pulse,
        "start_phase_error_ps": float(error[first_pulse - 1] * 1e12),
        "ref_spur_dbc": window_spur(rising, window),
    }


def transistor_figures(setting, data, edges, preset, step_edge):
    """Count, phase, spur and power over the steady cycles, and the sign and
    decay of the response to the reference step."""
    time = data["time"]
    rising, error, _, first_pulse = cycle_errors(data, edges, preset, setting.vdd)
    if step_edge - first_pulse < STEADY_CYCLES - 2:
        raise RuntimeError(f"injection started at edge {first_pulse}, too close to the step at edge {step_edge}")
    steady_edges = edges[first_pulse:step_edge + 1]
    window = (steady_edges[0], steady_edges[-1])
    steady = error[first_pulse:step_edge]
    after = error[step_edge:step_edge + AFTER_STEP]
    settled = float(np.mean(steady))

    # counts a cycle, taken half a tank period away from the held crossing
    shift = preset["lock_position"] + GRID / 2
    tank_count = cycles.cycle_counts(rising, steady_edges, shift)
    divider = measure.crossings(time, data["v(xtop.div32r)"], setting.vdd / 2, "rise", minimum=0)
    divider_count = cycles.cycle_counts(divider, steady_edges, shift)
    count_right = bool(np.all(tank_count == deck.RATIO) and np.all(divider_count == 1))
    in_window = bool(np.max(np.abs(steady)) <= LOCK_WINDOW)

    response = cycles.step_response(after, settled, PHASE_STEP)
    try:
        beta = cycles.decay_ratio(after, settled)
    except ValueError:
        beta = None
    return {
        "passed": int(count_right and in_window and response["right_sign"] and beta is not None),
        "count_right": int(count_right),
        "tank_cycles_min": int(tank_count.min()), "tank_cycles_max": int(tank_count.max()),
        "div32r_edges_min": int(divider_count.min()), "div32r_edges_max": int(divider_count.max()),
        "phase_error_max_ps": float(np.max(np.abs(steady)) * 1e12),
        "phase_error_mean_ps": settled * 1e12,
        "step_first_ps": response["first"] * 1e12,
        "step_correction_ps": response["correction"] * 1e12,
        "right_sign": int(response["right_sign"]),
        "beta": beta,
        "ref_spur_dbc": window_spur(rising, window),
        "analog_power_mw": measure.mean_power(time, -data["i(vdd)"], setting.vdd, window) * 1e3,
        "dco_amplitude_v": measure.amplitude(time, data["v(tankp)"] - data["v(tankn)"], window),
        "first_pulse_edge": first_pulse,
    }


def whole_figures(setting, data, edges, tuning, preset):
    """The 1.2 us transistor loop: lock over the last cycles, the injection
    ratio from the decay of the reference step, the pull, spur and power."""
    figures = settling_figures(setting, data, edges, preset)
    _, error, _, _ = cycle_errors(data, edges, preset, setting.vdd)
    step = int(np.searchsorted(edges, edges[0] + WHOLE_STEP + PHASE_STEP / 2))
    try:
        beta = cycles.decay_ratio(error[step:step + STEP_CYCLES], figures["phase_error_mean_ps"] * 1e-12)
    except ValueError:
        if figures["locked"]:
            raise
        beta = None
    window = (edges[-LAST_CYCLES - 1], edges[-1])
    figures.update(
        beta=beta,
        pull_mhz=(tuning["lock_code"] - figures["fine_code_mean"]) * tuning["fine_step_hz"] / 1e6,
        analog_power_mw=measure.mean_power(data["time"], -data["i(vdd)"], setting.vdd, window) * 1e3,
        dco_amplitude_v=measure.amplitude(data["time"], data["v(tankp)"] - data["v(tankn)"], window))
    return figures


def plot(folder, data, edges, lock, title):
    """Lock transient: phase error per reference cycle, the fine code and the
    lock flag, each on its own axis."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    rising = tank_crossings(data)
    mean_error, _, _ = cycles.cycle_phase(rising, edges)
    error = wrapped(mean_error - lock, GRID) * 1e12
    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(6.4, 5.0), sharex=True, dpi=100,
                                                 gridspec_kw={"height_ratios": [3, 3, 1]})
    top.plot(edges[:-1] * 1e6, error, lw=1)
    top.axhline(LOCK_WINDOW * 1e12, color="grey", lw=0.6, ls="--")
    top.axhline(-LOCK_WINDOW * 1e12, color="grey", lw=0.6, ls="--")
    top.set_ylabel("phase error (ps)")
    top.set_title(title, fontsize=9)
    middle.plot(data["time"] * 1e6, data["v(code)"], lw=1)
    middle.set_ylabel("fine code")
    bottom.plot(data["time"] * 1e6, (data["v(locked)"] > np.max(data["v(inj_en)"]) / 2).astype(int), lw=1)
    bottom.set_ylim(-0.2, 1.2)
    bottom.set_yticks([0, 1])
    bottom.set_ylabel("locked")
    bottom.set_xlabel("time (us)")
    figure.tight_layout()
    figure.savefig(folder / "lock_transient.png")
    plt.close(figure)


# ------------------------------------------------------------------------------
# Runs at one corner
# ------------------------------------------------------------------------------

def two_runs(setting, found):
    """Settling run on the fitted stand-ins, then the transistor run."""
    tuning = found["tuning"]

    def fit_tune(netlist, name):
        return tune(setting, netlist, tuning["band"], name, next_band=False)

    mixed, params, history = fitted.fit(fit_tune, tuning, setting.netlist.read_text(), setting.vdd,
                                        setting.folder)
    found["fit"] = {"params": params, "history": history}

    # settling run
    try:
        found["timing"] = timing(setting, tuning)
        mixed, found["stand_in_null"] = match_null(setting, params, tuning, found["timing"])
    except (RuntimeError, ValueError) as error:
        found["no_null"] = str(error)
        return
    preset = align(setting, mixed, presets(setting, tuning), found["timing"], "settle", ALIGN_TIME)
    count = int((SETTLE_TIME - preset["ref_start"]) / T_REF)
    data, edges = loop_run(setting, mixed, preset, "settle", count)
    settle = found["settle"] = settling_figures(setting, data, edges, preset)
    found["settle_preset"] = preset
    plot(setting.folder, data, edges, preset["lock_position"], f"settling run at {setting.corner}")

    # transistor run, from the settled codes at the settled phase
    start = code_preset(settle["fine_code_mean"], preset["band"], preset["trim"],
                        settle["phase_error_before_ps"] * 1e-12, shift=TRACK_SHIFT, fast_cycles=0)
    start = align(setting, setting.netlist, start, found["timing"], "transistor", TRANSISTOR_ALIGN,
                  trim_free=False, first_pulse=settle["first_pulse_edge"])
    found["transistor_preset"] = start
    step_edge = settle["first_pulse_edge"] + STEADY_CYCLES
    data, edges = loop_run(setting, setting.netlist, start, "transistor", step_edge + AFTER_STEP + 1, step_edge)
    found["transistor"] = transistor_figures(setting, data, edges, start, step_edge)


def whole_run(setting, found):
    """The 1.2 us loop with every block on transistors."""
    tuning = found["tuning"]
    found["timing"] = timing(setting, tuning)
    preset = align(setting, setting.netlist, presets(setting, tuning), found["timing"], "loop", ALIGN_TIME)
    count = int((WHOLE_TIME - preset["ref_start"]) / T_REF)
    step_edge = int(np.ceil(WHOLE_STEP / T_REF))
    data, edges = loop_run(setting, setting.netlist, preset, "loop", count, step_edge)
    found["preset"] = preset
    found["loop"] = whole_figures(setting, data, edges, tuning, preset)
    plot(setting.folder, data, edges, preset["lock_position"], f"whole transistor loop at {setting.corner}")


def none_or(value, scale):
    return None if value is None else value * scale


def printed_figures(found, cpu):
    printed = {"free_amplitude_v": found["tuning"]["amplitude_v"],
               "fine_step_khz": found["tuning"]["fine_step_hz"] / 1e3,
               "band": found["tuning"]["band"],
               "free_lock_code": found["tuning"]["lock_code"],
               "divider_coherence": found["tuning"]["divider_coherence"]}
    if "no_null" in found:
        printed.update({"locked": 0, "null_found": 0})
    if "transistor" in found:
        settle, transistor = found["settle"], found["transistor"]
        printed.update({
            "locked": int(settle["locked"] and transistor["passed"]),
            "settle_locked": settle["locked"],
            "settle_phase_error_max_ps": settle["phase_error_max_ps"],
            "settle_frequency_error_ppm": settle["frequency_error_ppm"],
            "settle_fine_code": settle["fine_code_mean"],
            "settle_spur_dbc": settle["ref_spur_dbc"],
            "transistor_passed": transistor["passed"],
            "tank_cycles_min": transistor["tank_cycles_min"],
            "tank_cycles_max": transistor["tank_cycles_max"],
            "div32r_edges_min": transistor["div32r_edges_min"],
            "div32r_edges_max": transistor["div32r_edges_max"],
            "phase_error_max_ps": transistor["phase_error_max_ps"],
            "right_sign": transistor["right_sign"],
            "beta": transistor["beta"],
            "ref_spur_dbc": transistor["ref_spur_dbc"],
            "analog_power_mw": transistor["analog_power_mw"],
            "dco_amplitude_v": transistor["dco_amplitude_v"],
            "sampler_balance_ps": found["timing"]["balance"] * 1e12,
            "null_offset_ps": found["timing"]["null"] * 1e12,
            "stand_in_share_ppm": found["stand_in_null"]["share_ppm"],
            "settle_code_from_free": settle["fine_code_mean"] - found["tuning"]["lock_code"],
            "settle_from_null_ps": settle["phase_error_before_ps"] - HOLD_MARGIN * 1e12,
            "transistor_from_null_ps": transistor["phase_error_mean_ps"] - HOLD_MARGIN * 1e12,
            "strobe_offset_ps": none_or(found["settle_preset"]["strobe_offset_s"], 1e12),
            "transistor_strobe_offset_ps": none_or(found["transistor_preset"]["strobe_offset_s"], 1e12),
            "fit_frequency_ppm": found["fit"]["history"][-1]["frequency_ppm"],
            "fit_divider_ps": found["fit"]["history"][-1]["divider_ps"],
            "settle_cpu_s": cpu["settle"],
            "transistor_cpu_s": cpu["transistor"] + cpu["transistor_align"],
        })
    if "loop" in found:
        printed.update(found["loop"])
        printed["strobe_offset_ps"] = found["preset"]["strobe_offset_s"] * 1e12
    printed["cpu_s"] = sum(cpu.values())
    return printed


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="development run at this corner, outside signoff")
    parser.add_argument("--dir", help="run folder for a development run")
    parser.add_argument("--behavioural", help="'all' or a comma list of cells to swap for stand-ins")
    parser.add_argument("--whole", action="store_true", help="the 1.2 us loop with every block on transistors")
    args = parser.parse_args()
    setting = Setting(args)
    found = {"tuning": find_band(setting)}
    try:
        (whole_run if args.whole else two_runs)(setting, found)
    finally:
        found["cpu_s"] = setting.cpu
        (setting.folder / "found.json").write_text(json.dumps(found, indent=2, default=float))

    printed = printed_figures(found, setting.cpu)
    lines = [f"{name} = {value:.6g}" for name, value in printed.items() if value is not None]
    (setting.folder / "figures.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    if "no_null" in found:
        print(f"loop: no run, because the tank has no null to aim at: {found['no_null']}", file=sys.stderr)
    elif printed.get("beta") is None:
        print("loop: the step response gives no injection ratio", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
