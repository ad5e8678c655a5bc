# ==============================================================================
# test_corner.py            run folders and signoff's environment
# ==============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import corner  # noqa: E402

SET = {"SIGNOFF_DIR": "/run/here", "SIGNOFF_HEADER": "/run/header.spice",
       "SIGNOFF_NETLIST": "/run/cells.spice", "SIGNOFF_VDD": "1.71", "SIGNOFF_CORNER": "slow"}


def test_signoff_environment_read(monkeypatch):
    for key, value in SET.items():
        monkeypatch.setenv(key, value)
    folder, header, netlist, vdd, name = corner.signoff_environment("bench")
    assert (folder, header, netlist) == (Path("/run/here"), Path("/run/header.spice"), Path("/run/cells.spice"))
    assert vdd == 1.71 and name == "slow"


@pytest.mark.parametrize("key", corner.SIGNOFF_KEYS)
def test_signoff_environment_names_a_missing_key(monkeypatch, key):
    for other, value in SET.items():
        monkeypatch.setenv(other, value)
    monkeypatch.delenv(key)
    with pytest.raises(SystemExit, match=f"bench: {key} not set"):
        corner.signoff_environment("bench")


def test_signoff_environment_refuses_a_garbled_supply(monkeypatch):
    for key, value in SET.items():
        monkeypatch.setenv(key, value)
    monkeypatch.setenv("SIGNOFF_VDD", "1.8V")
    with pytest.raises(ValueError):
        corner.signoff_environment("bench")


def test_spiceinit_runs_one_thread(tmp_path):
    folder = corner.spiceinit(tmp_path / "run")
    assert "set num_threads=1" in (folder / ".spiceinit").read_text()
