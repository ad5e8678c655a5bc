# ==============================================================================
# test_logic_bench.py       count parsing of the reset test
# ==============================================================================
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import logic  # noqa: E402


def test_count_is_read():
    assert logic.unknown_outputs("unknown output bit 3\nunknown_outputs 7\nchecks 48\n") == 7
    assert logic.unknown_outputs("unknown_outputs 0\nchecks 48\n") == 0


@pytest.mark.parametrize("text", [
    "",
    "checks 48\n",
    "unknown_outputs 0\n",
    "unknown_outputs 0\nchecks 0\n",
    "unknown_outputs zero\nchecks 48\n",
    "unknown_outputs 0\nunknown_outputs 1\nchecks 48\n",
])
def test_missing_or_garbled_log_fails(text):
    with pytest.raises(ValueError):
        logic.unknown_outputs(text)
