# ==============================================================================
# registers.py              values the logic drives after reset, from its RTL
# ==============================================================================
"""Reset values of the logic's registers, read from the RTL, so that a bench
runs the analog blocks at the codes that a started chip drives."""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
REGISTERS = ROOT / "rtl" / "hodpulse_regs.sv"
TOP = ROOT / "rtl" / "hodpulse_logic.sv"


def reset_value(name, text=None):
    """Reset value of a register field with a fixed reset, as `name <= N'dV;`
    in the register block."""
    text = REGISTERS.read_text() if text is None else text
    found = re.findall(rf"^\s*{name}\s*<=\s*\d+'d(\d+)\s*;", text, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"{REGISTERS.name}: {len(found)} reset values of {name}, one needed")
    return int(found[0])


def parameter(name, text=None):
    """Default of a reset-value parameter of the logic's top, as
    `parameter int NAME = V`: what the logic drives after reset where no
    instance overrides it."""
    text = TOP.read_text() if text is None else text
    found = re.findall(rf"^\s*parameter\s+int\s+{name}\s*=\s*(\d+)\s*[,)]?\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"{TOP.name}: {len(found)} defaults of {name}, one needed")
    return int(found[0])
