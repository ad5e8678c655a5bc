# ==============================================================================
# loopdeck.py               decks and runs of the whole hodpulse top level
# ==============================================================================
"""Deck text for the top level with the coil, the reference through 50 ohm,
the loads of the outputs, and either fixed codes or the logic in d_cosim."""

import os
import subprocess

import corner

F_REF = 125e6
RATIO = 32
REF_EDGE = 125e-12          # 0 to 100 %, so 100 ps from 10 to 90 %
SOURCE_OHMS = 50
MAX_STEP = 5e-12            # 50 steps a 4 GHz cycle

FINE = [f"fine{k}" for k in range(64)]
BAND = [f"band{k}" for k in range(6)]
GAIN = [f"gain{k}" for k in range(4)]
TRIM = [f"trim{k}" for k in range(4)]
PHASE = [f"phase{k}" for k in range(9)]
WIDTH = ["width0", "width1"]
TOP_PORTS = (["ref", "tankp", "tankn", "outp", "outn", "clk_logic", "early"] + PHASE + BAND + FINE
             + GAIN + TRIM + WIDTH + ["inj_en", "div_rst", "ct", "vsupply", "0"])

# The supply node is not called vdd.  With the ct port added, a top level node
# named vdd left the IP's supply port unconnected in the operating point (no
# supply current, every node floating), while any other name connected it.
# The corner header also defines a parameter named vdd.


def wrap(words, prefix="+ ", width=100):
    lines, line = [], prefix
    for word in words:
        if len(line) + len(word) + 1 > width:
            lines.append(line.rstrip())
            line = prefix
        line += word + " "
    lines.append(line.rstrip())
    return "\n".join(lines)


def bits(value, names):
    return {name: (value >> index) & 1 for index, name in enumerate(names)}


def thermometer(code):
    return {name: int(index < code) for index, name in enumerate(FINE)}


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

def reference_pwl(edges, vdd, start_low=0.0):
    """PWL text of a 0/vdd clock whose rising edges are at the given times
    (each the 50 % point), high for half of the local period."""
    points = [(0.0, 0.0)]
    for index, rise in enumerate(edges):
        period = (edges[index + 1] - rise) if index + 1 < len(edges) else (rise - edges[index - 1])
        fall = rise + period / 2
        for centre, low, high in ((rise, 0.0, vdd), (fall, vdd, 0.0)):
            points.append((centre - REF_EDGE / 2, low))
            points.append((centre + REF_EDGE / 2, high))
    words = [f"{t:.6e} {v:.4g}" for t, v in points]
    return "PWL(\n" + wrap(words) + ")"


def code_sources(codes, vdd, changes=()):
    """Fixed code bits as supply-level sources with 50 ps edges; changes is a
    list of (time, codes) that step them later."""
    lines = []
    for name, level in codes.items():
        steps = [(0.0, level)] + [(time_, later[name]) for time_, later in changes if name in later]
        if len(steps) == 1:
            lines.append(f"Vc_{name} {name} 0 {level * vdd}")
            continue
        points = [f"0 {steps[0][1] * vdd}"]
        for (time_, level_now), (_, level_before) in zip(steps[1:], steps[:-1]):
            points.append(f"{time_:.6e} {level_before * vdd}")
            points.append(f"{time_ + 50e-12:.6e} {level_now * vdd}")
        lines.append(f"Vc_{name} {name} 0 PWL(" + " ".join(points) + ")")
    return "\n".join(lines)


def kick(time_, charge=0.8e-12):
    """A current pulse into tankp that starts the tank at a known phase: the
    differential voltage peaks at the kick, so it rises through zero 3/4 of
    a period later."""
    current = charge / 30e-12
    return (f"Ikick tankn tankp PWL(0 0 {time_:.6e} 0 {time_ + 10e-12:.6e} {current:.4g} "
            f"{time_ + 30e-12:.6e} {current:.4g} {time_ + 40e-12:.6e} 0)")


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def deck(title, header, netlist, vdd, tstop, ref_edges, kick_time, codes=None, changes=(),
         cosim=None, initial=(), save=(), extra=""):
    """Whole top level.  codes: fixed code bits; cosim: (vvp, inputs, outputs)
    with the logic in d_cosim instead."""
    lines = [f"* {title}",
             f".include {header}",
             f".include {netlist}",
             ".include spice/hodpulse.spice",
             ".include bench/coil.spice",
             "",
             f"Vdd vsupply 0 {vdd}",
             "Xcoil tankp tankn ct 0 coil",
             f"Vref refsrc 0 {reference_pwl(ref_edges, vdd)}" if len(ref_edges) else "Vref refsrc 0 0",
             f"Rref refsrc ref {SOURCE_OHMS}",
             kick(kick_time),
             "Cloadp outp 0 50f",
             "Cloadn outn 0 50f",
             "Cclk clk_logic 0 30f",
             "Cearly early 0 5f"]
    lines += [f"Cph{k} phase{k} 0 5f" for k in range(9)]
    lines.append("Xtop\n" + wrap(TOP_PORTS) + "\n+ hodpulse")
    if codes is not None:
        lines.append(code_sources(codes, vdd, changes))
    if cosim is not None:
        lines.append(cosim)
    lines += list(initial)
    lines.append(extra)
    vectors = " ".join(save)
    lines += [f".options method=trap klu",
              f".tran {MAX_STEP:.3e} {tstop:.6e} 0 {MAX_STEP:.3e}",
              ".control",
              f"save {vectors}",
              "run",
              f"wrdata wave.dat {vectors}",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run(folder, text, wave=True):
    """Run a deck in its own folder, one thread; fail on any ngspice error,
    and, with wave, where it wrote no wave.dat (an earlier run's is removed
    first, so it cannot stand in)."""
    folder = corner.spiceinit(folder)
    (folder / "wave.dat").unlink(missing_ok=True)
    (folder / "deck.cir").write_text(text)
    before = os.times()
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=folder, stdout=log,
                              stderr=subprocess.STDOUT, env=os.environ | {"OMP_NUM_THREADS": "1"})
    after = os.times()
    text = (folder / "run.log").read_text(errors="replace")
    errors = [line for line in text.splitlines()
              if line.lower().startswith(("error", "fatal")) or "aborted" in line.lower()
              or "timestep too small" in line.lower()]
    if done.returncode != 0 or errors or (wave and not (folder / "wave.dat").exists()):
        raise RuntimeError(f"ngspice failed in {folder}: exit {done.returncode}, {errors[:3]}")
    return (after.children_user - before.children_user) + (after.children_system - before.children_system)
