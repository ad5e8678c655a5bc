# ==============================================================================
# test_registers.py         reset values read from the logic's RTL
# ==============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import registers  # noqa: E402


def test_register_defaults_read_from_the_logic():
    text = "gain_cycles     <= 8'd96;\n gain_offset <= 5'd9;\n"
    assert registers.reset_value("gain_offset", text) == 9
    with pytest.raises(ValueError, match="gain_target"):
        registers.reset_value("gain_target", text)
    with pytest.raises(ValueError, match="2 reset values"):
        registers.reset_value("gain_offset", text + "gain_offset <= 5'd6;\n")


def test_parameter_defaults_of_the_top():
    text = ("module m #(\n    parameter int GAIN_RESET        = 8,\n"
            "    parameter int WIDTH_RESET       = 3,\n    parameter int LAST_RESET = 1\n) ();\n")
    assert registers.parameter("WIDTH_RESET", text) == 3
    assert registers.parameter("GAIN_RESET", text) == 8
    assert registers.parameter("LAST_RESET", text) == 1
    # an override in an instance is not the default
    assert registers.parameter("WIDTH_RESET", text + "    .WIDTH_RESET (2),\n") == 3
    with pytest.raises(ValueError, match="0 defaults of TRIM_RESET"):
        registers.parameter("TRIM_RESET", text)
    with pytest.raises(ValueError, match="2 defaults"):
        registers.parameter("WIDTH_RESET", text + "    parameter int WIDTH_RESET = 0,\n")


def test_the_logic_top_is_read():
    # the files themselves parse, with values inside their fields' widths
    assert 0 <= registers.parameter("WIDTH_RESET") <= 3
    assert 0 <= registers.reset_value("gain_offset") <= 31
