#!/usr/bin/env python3
# ==============================================================================
# fine_grading.py           varactor unit widths from measured fine steps
# ==============================================================================
"""Grade the 64 varactor units of spice/fine_pair.spice from single steps
that the fine bench measured on the present array (its steps.csv), and
rewrite the unit block of the cell in place.

Each step is the unit's on-to-off capacitance times the tank's sensitivity
to the source capacitance Cs at that point of the code.  The sensitivity
is read from the measured steps as a function of Cs, and the new widths
are solved unit by unit so that every step meets the profile asked for,
with the total width (so the span of Cs) unchanged."""

import argparse
import csv
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CELL = ROOT / "spice" / "fine_pair.spice"

CS_ZERO = 149e-15           # Cs at code 0, the fixed MIM and every unit off
FARAD_PER_UM = 2.15e-15     # unit on to off, l = 0.35, at tt
GRID = 0.01
UNITS = 64
BEGIN = "* units begin"
END = "* units end"
UNIT = re.compile(r"^XVp(\d+)\s+\S+\s+\S+\s+\S+\s+\S+\s+\S+\s+w=([0-9.]+)", re.M)


def widths(text):
    """Unit widths in um, in code order."""
    found = {int(index): float(width) for index, width in UNIT.findall(text)}
    if sorted(found) != list(range(UNITS)):
        raise ValueError(f"the cell holds units {sorted(found)[:3]}..., not 0 to {UNITS - 1}")
    return np.array([found[index] for index in range(UNITS)])


def steps(path):
    """Single steps in Hz, code order, from a fine bench steps.csv."""
    with open(path) as stream:
        rows = list(csv.DictReader(stream))
    values = [float(row["step_hz"]) for row in rows if row.get("step_hz")]
    if len(values) != UNITS:
        raise ValueError(f"{path}: {len(values)} steps, {UNITS} needed")
    return np.array(values)


def source_capacitance(width):
    """Cs before each unit turns on, and at the middle of its own change."""
    before = CS_ZERO + FARAD_PER_UM * np.concatenate(([0.0], np.cumsum(width)[:-1]))
    return before, before + FARAD_PER_UM * width / 2


def sensitivity(width, step):
    """Hz per um of unit width as a function of Cs, from the measured steps:
    a quadratic in log Cs through log(step / width)."""
    _, middle = source_capacitance(width)
    poly = np.polyfit(np.log(middle), np.log(step / width), 2)
    low, high = middle[0], 1.3 * middle[-1]
    return lambda cs: np.exp(np.polyval(poly, np.log(np.clip(cs, low, high))))


def grade(width, step, tilt=0.0, scale=1.0):
    """New widths whose steps follow 1 + tilt at code 0 falling linearly to
    1 - tilt at code 63, times one level, with the total width scaled by
    `scale` (1 holds it)."""
    rate = sensitivity(width, step)
    profile = 1 + tilt * (1 - 2 * np.arange(UNITS) / (UNITS - 1))

    def solve(level):
        result, cs = [], CS_ZERO
        for share in profile:
            unit = 1.0
            for _ in range(25):
                unit = 0.5 * unit + 0.5 * level * share / rate(cs + FARAD_PER_UM * unit / 2)
            result.append(unit)
            cs += FARAD_PER_UM * unit
        return np.array(result)

    low, high = 0.5 * np.mean(step), 2 * scale * np.mean(step)
    for _ in range(40):
        level = (low + high) / 2
        if solve(level).sum() > scale * width.sum():
            high = level
        else:
            low = level
    return np.round(solve((low + high) / 2) / GRID) * GRID


def correct(width, step, tilt=0.0):
    """Each width scaled by its own step's miss of the profile, with the
    total width held: a last pass on an array already near its grading."""
    profile = 1 + tilt * (1 - 2 * np.arange(UNITS) / (UNITS - 1))
    new = width * profile * np.mean(step) / step
    return np.round(new * width.sum() / new.sum() / GRID) * GRID


def unit_lines(width):
    lines = []
    for index, unit in enumerate(width):
        area, perimeter = 0.29 * unit, 2 * unit + 0.58
        name = f"fine{index}"
        for side, node in (("p", "sp"), ("n", "sn")):
            comment = (f"{FARAD_PER_UM * unit * 1e15:.2f} fF on to off" if side == "p"
                       else f"matches XVp{index}")
            lines.append(f"XV{side}{index:<5d} {name:<7s} {node:<7s} {name:<7s} vdd  "
                         f"sky130_fd_pr__pfet_01v8_lvt w={unit:.2f} l=0.35")
            lines.append(f"+ ad={area:.3f} as={area:.3f} pd={perimeter:.2f} ps={perimeter:.2f}"
                         f"      $ {comment}")
        lines.append("")
    return lines


def rewrite(text, width):
    """The cell with its unit block between the BEGIN and END markers replaced."""
    start, stop = text.find(BEGIN), text.find(END)
    if start < 0 or stop < start:
        raise ValueError(f"the cell has no '{BEGIN}' ... '{END}' block")
    head = text[:text.index("\n", start) + 1]
    return head + "\n" + "\n".join(unit_lines(width)) + text[stop:]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("steps", help="steps.csv of a fine bench run on the present array")
    parser.add_argument("--tilt", type=float, default=0.0, help="share added at code 0, taken at 63")
    parser.add_argument("--scale", type=float, default=1.0, help="total width against today's")
    parser.add_argument("--local", action="store_true",
                        help="correct each unit by its own step instead of solving the grading")
    parser.add_argument("--write", action="store_true", help="rewrite spice/fine_pair.spice")
    args = parser.parse_args()
    text = CELL.read_text()
    old = widths(text)
    if args.local:
        new = correct(old, steps(args.steps), args.tilt)
    else:
        new = grade(old, steps(args.steps), args.tilt, args.scale)
    if not np.all(np.isfinite(new)) or np.any(new <= 0):
        raise SystemExit("fine_grading: the grading did not converge")
    print(f"total width {old.sum():.2f} -> {new.sum():.2f} um, "
          f"units {new[0]:.2f} to {new[-1]:.2f} um (were {old[0]:.2f} to {old[-1]:.2f})")
    if args.write:
        CELL.write_text(rewrite(text, new))
    return 0


if __name__ == "__main__":
    sys.exit(main())
