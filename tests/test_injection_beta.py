# ==============================================================================
# test_injection_beta.py    checks of the injection ratio measures
# ==============================================================================

import math

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import injection_beta as bench  # noqa: E402


def test_phase_sign_and_size():
    period = 250e-12
    tank_rise = 1e-9 + period * np.arange(40)
    lead, fitted = bench.phase_before(tank_rise, 1e-9 + 30 * period + 10e-12)
    lag, _ = bench.phase_before(tank_rise, 1e-9 + 30 * period - 20e-12)
    assert fitted == pytest.approx(period)
    assert lead == pytest.approx(2 * math.pi * 10 / 250)
    assert lag == pytest.approx(-2 * math.pi * 20 / 250)


def test_pulse_centre_and_width():
    time = np.linspace(0, 2e-9, 20001)
    gate = np.where((time > 0.5e-9) & (time < 0.58e-9), 1.8, 0.0)
    centre, width = bench.pulses(time, gate, 0.9)
    assert centre[0] == pytest.approx(0.54e-9, abs=2e-13)
    assert width[0] == pytest.approx(80e-12, abs=3e-13)


def test_fit_recovers_beta_and_pull_in_both_orders():
    beta, pull = 0.3, -0.2
    runs = [{"drift": drift, "phase": (drift + pull) / beta} for drift in (0.25, 0.15)]
    assert bench.fit(runs[0], runs[1]) == pytest.approx((beta, pull))
    assert bench.fit(runs[1], runs[0]) == pytest.approx((beta, pull))


def test_fit_refuses_equal_phases():
    with pytest.raises(ValueError):
        bench.fit({"drift": 0.1, "phase": 0.2}, {"drift": -0.1, "phase": 0.2})


def test_no_pulse_fails():
    time = np.linspace(0, 1e-9, 101)
    with pytest.raises(ValueError):
        bench.pulses(time, np.zeros_like(time), 0.9)


def test_missing_and_garbled_waves_fail(tmp_path):
    with pytest.raises(OSError):
        bench.read_waves(tmp_path / "absent.txt")
    garbled = tmp_path / "waves.txt"
    garbled.write_text("time v\n0 1\n1 2\n")
    with pytest.raises(ValueError):
        bench.read_waves(garbled)


def test_waves_need_every_column(tmp_path):
    row = " ".join(["1e-12"] + ["0.5"] * (bench.COLUMNS - 1))
    later = " ".join(["2e-12"] + ["0.5"] * (bench.COLUMNS - 1))
    whole = tmp_path / "whole.txt"
    whole.write_text(f"header\n{row}\n{later}\n")
    assert bench.read_waves(whole).shape == (bench.COLUMNS, 2)
    short = tmp_path / "short.txt"
    short.write_text(f"header\n{row.rsplit(' ', 1)[0]}\n{later.rsplit(' ', 1)[0]}\n")
    with pytest.raises(ValueError):
        bench.read_waves(short)


def test_beta_window_binds_only_at_signoff_corners():
    checks = {"beta": False, "drive": True, "null_inside": True, "spur": True}
    assert bench.verdicts(checks, "slow")["beta"] == ("FAIL", True)
    assert bench.verdicts(checks, "slow_cold")["beta"] == ("miss, reported", False)
    assert bench.verdicts(checks, "fast_hot")["drive"] == ("pass", False)
    spur = {"beta": True, "drive": True, "null_inside": True, "spur": False}
    assert bench.verdicts(spur, "fast_hot")["spur"] == ("FAIL", True)
    assert bench.verdicts(spur, "tt")["beta"] == ("pass", False)


def test_missing_power_fails():
    with pytest.raises(ValueError):
        bench.read_power("no figure here\n")


# ------------------------------------------------------------------------------
# Null, drive and spur
# ------------------------------------------------------------------------------

def test_null_sign_and_size():
    period = 250e-12
    late = np.full(10, -2 * math.pi * 12 / 250)
    early = np.full(10, 2 * math.pi * 5 / 250)
    assert bench.null_offset(late, period) == pytest.approx(12e-12)
    assert bench.null_offset(early, period) == pytest.approx(-5e-12)


def test_null_refuses_a_moving_or_garbled_phase():
    with pytest.raises(ValueError):
        bench.null_offset(0.05 * np.arange(10), 250e-12)
    with pytest.raises(ValueError):
        bench.null_offset([0.1, np.nan, 0.1, 0.1], 250e-12)
    with pytest.raises(ValueError):
        bench.null_offset([], 250e-12)
    with pytest.raises(ValueError):
        bench.null_offset(np.zeros(10), 0.0)


def tank_record(common_at, threshold_at):
    time = np.linspace(0, 4e-9, 40001)
    tank = 0.4 * np.sin(2 * math.pi * 4e9 * time)
    common = np.interp(time, [0, 4e-9], common_at)
    threshold = np.interp(time, [0, 4e-9], threshold_at)
    return time, tank, common, threshold


def test_drive_at_the_crossing():
    time, tank, common, threshold = tank_record([0.70, 0.90], [0.10, -0.10])
    # crossings every 125 ps; centres 10 ps off the crossings at 1 ns and 3 ns
    drive = bench.crossing_drive(time, common, threshold, tank, [1.01e-9, 2.99e-9], 1.8)
    assert drive == pytest.approx([1.8 - 0.75 - 0.05, 1.8 - 0.85 + 0.05], abs=1e-4)


def test_drive_refuses_mismatched_or_missing_input():
    time, tank, common, threshold = tank_record([0.75, 0.75], [0.0, 0.0])
    with pytest.raises(ValueError):
        bench.crossing_drive(time, common[:-1], threshold, tank, [1e-9], 1.8)
    with pytest.raises(ValueError):
        bench.crossing_drive(time, common, threshold, tank, [], 1.8)
    flat = np.zeros_like(time) + 0.1
    with pytest.raises(ValueError):
        bench.crossing_drive(time, common, threshold, flat, [1e-9], 1.8)
    bad = threshold.copy()
    bad[5] = np.nan
    with pytest.raises(ValueError):
        bench.crossing_drive(time, common, bad, tank, [1e-9], 1.8)


def modulated(amplitude, fref=125e6, count=32 * 30, shift=0.0):
    cycle = np.arange(count)
    return shift + cycle / (32 * fref) + amplitude * np.sin(2 * math.pi * cycle / 32)


def test_spur_of_a_known_modulation():
    fref = 125e6
    # 1 ps of timing modulation at fref gives 20*log10(pi*4e9*1e-12) = -38.0 dBc
    edges = {"rise": modulated(1e-12), "fall": modulated(0.1e-12, shift=125e-12)}
    edge, harmonic, level = bench.spur_at_null(edges, fref)
    assert (edge, harmonic) == ("rise", 1)
    assert level == pytest.approx(20 * math.log10(math.pi * 4e9 * 1e-12), abs=0.05)
    weaker = {"rise": modulated(0.5e-12), "fall": modulated(0.1e-12, shift=125e-12)}
    assert bench.spur_at_null(weaker, fref)[2] == pytest.approx(level - 6.02, abs=0.05)


def test_spur_picks_the_worse_crossing_in_both_orders():
    fref = 125e6
    first = bench.spur_at_null({"rise": modulated(1e-12), "fall": modulated(0.3e-12, shift=125e-12)}, fref)
    second = bench.spur_at_null({"rise": modulated(0.3e-12), "fall": modulated(1e-12, shift=125e-12)}, fref)
    assert first[0] == "rise" and second[0] == "fall"
    assert first[2] == pytest.approx(second[2], abs=0.01)


def test_spur_refuses_short_or_broken_records():
    fref = 125e6
    whole = modulated(0.1e-12)
    with pytest.raises(ValueError):
        bench.spur_at_null({"rise": whole[: 32 * 10], "fall": whole}, fref)
    with pytest.raises(ValueError):
        bench.spur_at_null({"rise": np.delete(whole, 900), "fall": whole}, fref)
    with pytest.raises(ValueError):
        bench.spur_at_null({"rise": whole}, fref)
    with pytest.raises(ValueError):
        bench.spur_at_null({"rise": whole, "fall": whole}, 0.0)


def test_aligned_start_puts_the_first_pulse_on_the_null():
    free_rise = 1e-9 + 250e-12 * np.arange(20)
    null = {"first_ref": 2.05e-9, "delay": 0.40e-9, "null": 10e-12}
    start = bench.aligned_start(free_rise, null)
    centre = start + (null["first_ref"] - bench.START) + null["delay"]
    assert start == pytest.approx(2.04e-9)
    assert np.min(np.abs(free_rise - centre - 10e-12)) == pytest.approx(0, abs=1e-15)


def test_displaced_crossing_sign_size_and_place():
    fref = 125e6
    edges = modulated(0.0)
    early = edges.copy()
    early[9::32] -= 5e-12
    assert bench.displaced_crossing(early, fref) == (9, pytest.approx(-5e-12, abs=0.05e-12))
    late = edges.copy()
    late[20::32] += 2e-12
    assert bench.displaced_crossing(late, fref) == (20, pytest.approx(2e-12, abs=0.05e-12))
    # a slow drift of the whole clock moves no single crossing
    drifting = early + 1e-15 * np.arange(edges.size)
    assert bench.displaced_crossing(drifting, fref)[1] == pytest.approx(-5e-12, abs=0.05e-12)


def test_displaced_crossing_refuses_short_or_broken_records():
    fref = 125e6
    whole = modulated(0.1e-12)
    with pytest.raises(ValueError):
        bench.displaced_crossing(whole[: 32 * 10], fref)
    broken = whole.copy()
    broken[-5] = np.nan
    with pytest.raises(ValueError):
        bench.displaced_crossing(broken, fref)
    with pytest.raises(ValueError):
        bench.displaced_crossing(np.delete(whole, 900), fref)
    with pytest.raises(ValueError):
        bench.displaced_crossing(whole, 0.0)


DECK_TEXT = """title
.include header.spice
.include bench/coil.spice
* cells begin, which signoff's netlist replaces
.include spice/ref_rx.spice
.include spice/injector.spice
* cells end
Vdd vdd 0 {vdd}
"""


def test_signoff_deck_takes_signoff_models_and_cells():
    text = bench.signoff_deck(DECK_TEXT, "/s/header.spice", "/s/cells.spice", 1.71)
    assert ".include /s/header.spice\n.param vdd=1.71\n" in text
    assert ".include /s/cells.spice\nVdd" in text
    assert ".include bench/coil.spice" in text
    assert "spice/ref_rx.spice" not in text and "header.spice\n.include bench" not in text


def test_signoff_deck_needs_its_markers():
    with pytest.raises(ValueError, match="cells block"):
        bench.signoff_deck(DECK_TEXT.replace("* cells end", "* end"), "h", "n", 1.8)
    with pytest.raises(ValueError, match="header"):
        bench.signoff_deck(DECK_TEXT.replace(".include header.spice\n", ""), "h", "n", 1.8)


def test_the_bench_deck_has_one_cells_block():
    text = bench.DECK.read_text()
    assert len(bench.CELLS.findall(text)) == 1 and len(bench.HEADER.findall(text)) == 1
    assert "coil.spice" not in bench.CELLS.findall(text)[0]


def test_the_bench_runs_the_code_that_the_logic_resets_to():
    top = (bench.ROOT / "rtl" / "hodpulse_logic.sv").read_text()
    assert bench.CHOSEN == bench.registers.parameter("WIDTH_RESET", top)
