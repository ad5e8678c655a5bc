# ==============================================================================
# fitted.py                 behavioural oscillator and dividers, fitted
# ==============================================================================
"""The settling run's netlist: the transistor cells with dco_core, fine_pair,
band_bank, div2 and div16 swapped for their behavioural stand-ins, whose
parameters are fitted at the corner to the transistor tuning run."""

import math
import re
import sys
from pathlib import Path

from cycles import wrapped

ROOT = Path(__file__).resolve().parent.parent
STAND_INS = ROOT / "bench" / "behavioural"
SWAPPED = ["dco_core", "fine_pair", "band_bank", "div2", "div16"]

L_COIL = 1.0e-9            # differential inductance of the coil fixture

# Up to three passes after a late move of the divider's delay, whose events
# shift the tank's time steps and can throw its frequency by 100 ppm
PASSES = 8

# Fit tolerances
FREQUENCY_PPM = 20         # a fifth of a fine step
STEP_SHARE = 0.05
AMPLITUDE_SHARE = 0.05
SUPPLY_SHARE = 0.05
DIVIDER_PS = 3.0           # the stand-in's bridges add up to one 5 ps step

START = {"cfix": 1.273e-12, "cunit": 0.314e-15, "itail_core": 3.3e-3, "itail_fine": 1.9e-3,
         "delay": 60e-12, "idc_core": 0.0}


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def subcircuits(text):
    """Every .subckt block of a netlist by its name, with its text."""
    blocks = {}
    for match in re.finditer(r"(?ims)^\.subckt\s+(\S+).*?^\.ends\b[^\n]*\n?", text):
        blocks[match.group(1).lower()] = match.group(0)
    return blocks


def _set(text, name, value):
    pattern = rf"(\.param\b[^\n]*\b{name}=)(\S+)"
    if not re.search(pattern, text):
        raise RuntimeError(f"stand-in has no parameter {name}")
    return re.sub(pattern, lambda match: f"{match.group(1)}{value:.6e}", text, count=1)


def stand_ins(params, vdd):
    """Behavioural text of the swapped cells with the fitted parameters."""
    text = {name: (STAND_INS / f"{name}.spice").read_text() for name in SWAPPED}
    text["dco_core"] = _set(_set(_set(text["dco_core"], "itail", params["itail_core"]), "cfix", params["cfix"]),
                            "idc", params["idc_core"])
    text["fine_pair"] = _set(_set(text["fine_pair"], "itail", params["itail_fine"]), "cunit", params["cunit"])
    text["div2"] = _set(text["div2"], "delay", params["delay"])
    for name in ("div2", "div16"):
        text[name] = text[name].replace("out_high=1.8", f"out_high={vdd}")
    return text


def mixed_netlist(transistor_text, params, vdd):
    """The transistor netlist with the swapped cells replaced."""
    blocks = subcircuits(transistor_text)
    missing = [name for name in SWAPPED if name not in blocks]
    if missing:
        raise RuntimeError(f"the netlist has no subcircuit {', '.join(missing)}")
    text = transistor_text
    for name, behavioural in stand_ins(params, vdd).items():
        text = text.replace(blocks[name], behavioural if behavioural.endswith("\n") else behavioural + "\n")
    return text


def tank_capacitance(frequency):
    """Capacitance across the coil fixture that resonates at frequency."""
    return 1 / ((2 * math.pi * frequency) ** 2 * L_COIL)


def detune(params, share, frequency):
    """Parameters with the stand-in core's fixed capacitance moved so that
    the free frequency rises by share (a fraction) at the given frequency."""
    total = tank_capacitance(frequency)
    return dict(params, cfix=params["cfix"] + total * ((1 + share) ** -2 - 1))


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------

def misfit(found, aim):
    """Relative and absolute errors of a stand-in run against the transistors.
    Where the transistor divider gives no steady place of div32r on the tank
    (aim["divider_phase"] is None) its delay is not fitted."""
    period = 1 / aim["f_fine16"]
    divider = None
    if aim["divider_phase"] is not None:
        if found["divider_phase"] is None:
            raise RuntimeError("the stand-in divider gives no steady place of div32r")
        divider = wrapped(found["divider_phase"] - aim["divider_phase"], period) * 1e12
    return {"frequency_ppm": (found["f_fine16"] / aim["f_fine16"] - 1) * 1e6,
            "step_share": found["fine_step_hz"] / aim["fine_step_hz"] - 1,
            "amplitude_share": found["amplitude_v"] / aim["amplitude_v"] - 1,
            "supply_share": found["supply_a"] / aim["supply_a"] - 1,
            "divider_ps": divider}


def close_enough(error):
    return (abs(error["frequency_ppm"]) <= FREQUENCY_PPM and abs(error["step_share"]) <= STEP_SHARE
            and abs(error["amplitude_share"]) <= AMPLITUDE_SHARE
            and abs(error["supply_share"]) <= SUPPLY_SHARE
            and (error["divider_ps"] is None or abs(error["divider_ps"]) <= DIVIDER_PS))


def improve(params, found, aim):
    """One Newton step of each parameter on its own figure.  The divider's
    delay is left alone once its place is within DIVIDER_PS: a move of its
    events moves the simulator's time steps on the tank, and at 5 ps steps a
    5 ps move of the delay alone moved the tank's frequency by 97 ppm (the
    note on the loop bench on the raised tank), more than the frequency's
    tolerance, so a delay that kept moving kept the frequency from closing."""
    frequency = found["f_fine16"]
    total = tank_capacitance(frequency)
    amplitude = aim["amplitude_v"] / found["amplitude_v"]
    delay = params["delay"]
    late_ps = misfit(found, aim)["divider_ps"]
    if late_ps is not None:
        if abs(late_ps) > DIVIDER_PS:
            delay -= late_ps * 1e-12
        if delay < 20e-12:
            delay += 1 / frequency
    return {"cfix": params["cfix"] + total * ((frequency / aim["f_fine16"]) ** 2 - 1),
            "cunit": params["cunit"] * aim["fine_step_hz"] / found["fine_step_hz"],
            "itail_core": params["itail_core"] * amplitude,
            "itail_fine": params["itail_fine"] * amplitude,
            "delay": delay,
            "idc_core": max(params["idc_core"] + aim["supply_a"] - found["supply_a"], 0.0)}


def fit(run, aim, transistor_text, vdd, folder):
    """Fit the stand-ins to the transistor tuning run aim.  run(netlist, name)
    runs the tuning deck on a netlist file and returns its figures.  Returns
    (netlist path, parameters, history of misfits); raises if the fit does not
    close within PASSES runs."""
    params, history = dict(START), []
    for number in range(PASSES):
        netlist = Path(folder) / f"mixed{number}.spice"
        netlist.write_text(mixed_netlist(transistor_text, params, vdd))
        found = run(netlist, f"fit{number}")
        error = misfit(found, aim)
        history.append(dict(error, **params))
        print(f"stand-in fit {number}: " + ", ".join(f"{key} {value:.4g}" for key, value in history[-1].items()
                                                     if value is not None), file=sys.stderr)
        if close_enough(error):
            return netlist, params, history
        params = improve(params, found, aim)
    raise RuntimeError(f"the stand-ins did not fit the transistors in {PASSES} runs: {history[-1]}")
