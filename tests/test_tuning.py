# ==============================================================================
# test_tuning.py            GAIN's rule, band plan and stepped-code figures
# ==============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import fine      # noqa: E402
import oscdeck   # noqa: E402
import tune      # noqa: E402
import tuning    # noqa: E402

TARGET = 32 * 125e6
COUNT_HZ = 125e6 / (2 * 96)         # one count of GAIN's 96-cycle window


# ------------------------------------------------------------------------------
# GAIN's rule
# ------------------------------------------------------------------------------

def test_count_is_zero_at_32_fref_and_one_a_count_step():
    assert tuning.count(TARGET) == 0
    assert tuning.count(TARGET + 10.5 * COUNT_HZ) == 10
    assert tuning.count(TARGET - 10.5 * COUNT_HZ) == -11


def test_gain_holds_at_the_target_range():
    # 39 counts (25.4 MHz) centred on 32 x fREF keep the preset code
    high, low = TARGET + 19.5 * COUNT_HZ, TARGET - 19.5 * COUNT_HZ
    assert tuning.gain_rule(high, low, 8) == 8


def test_gain_falls_as_the_range_grows():
    # (OFFSET + g) x range is held: half as much range again at 8 asks for
    # (9 + 8) / 1.5 - 9 = 2.3, and 2.2 times the range for less than 0
    assert tuning.GAIN_OFFSET == 9
    high, low = TARGET + 29 * COUNT_HZ, TARGET - 29 * COUNT_HZ
    assert tuning.gain_rule(high, low, 8) == 2
    high, low = TARGET + 43 * COUNT_HZ, TARGET - 43 * COUNT_HZ
    with pytest.raises(ValueError, match="GAIN fails"):
        tuning.gain_rule(high, low, 8)


def test_gain_target_scales_with_the_band_32_frequency():
    # the same range 2 % above 32 x fREF asks 2 % more of it: 14 x 1.02 = 14.28
    centre = 1.02 * TARGET
    high, low = centre + 19.5 * COUNT_HZ, centre - 19.5 * COUNT_HZ
    scale = 128 * 96 + tuning.count(high) + tuning.count(low)
    assert scale / (128 * 96) == pytest.approx(1.02, abs=2e-4)
    assert tuning.gain_rule(high, low, 8) == 8
    high, low = centre + 18.5 * COUNT_HZ, centre - 18.5 * COUNT_HZ
    assert tuning.gain_rule(high, low, 8) == 9


def test_gain_fails_where_the_logic_fails():
    with pytest.raises(ValueError, match="not slower"):
        tuning.gain_rule(TARGET - COUNT_HZ * 20, TARGET + COUNT_HZ * 20, 8)
    with pytest.raises(ValueError, match="GAIN fails"):
        tuning.gain_rule(TARGET + 5 * COUNT_HZ, TARGET - 5 * COUNT_HZ, 8)
    with pytest.raises(ValueError, match="check"):
        tuning.gain_check(8, 10)
    assert tuning.gain_check(8, 7) == 7
    assert tuning.gain_check(7, 8) == 8


# ------------------------------------------------------------------------------
# Band plan
# ------------------------------------------------------------------------------

def tank(band, fine=0):
    """1/f^2 linear in the band, 12 MHz a band near 4 GHz."""
    inverse = (1 / 4.4e9) ** 2 * (1 + 0.0075 * band + 0.0002 * fine)
    return inverse ** -0.5


def test_band_model_through_two_points():
    model = tuning.band_model([(0, tank(0)), (32, tank(32))])
    assert model(17) == pytest.approx(tank(17), rel=1e-9)
    with pytest.raises(ValueError):
        tuning.band_model([(32, tank(0)), (0, tank(32))])
    with pytest.raises(ValueError):
        tuning.band_model([(5, tank(5)), (5, tank(5))])


def test_bands_to_visit_and_nearest():
    high = tuning.band_model([(0, tank(0, 0)), (32, tank(32, 0))])
    low = tuning.band_model([(0, tank(0, 63)), (32, tank(32, 63))])
    meets = [band for band in range(64) if tank(band, 63) <= 4.1e9 and tank(band, 0) >= 3.9e9]
    visit = tuning.bands_to_visit(low, high)
    assert visit == list(range(meets[0] - 1, meets[-1] + 2))
    nearest = tuning.band_nearest(low, high)
    middle = [abs(tank(band, 31.5) - TARGET) for band in range(64)]
    assert nearest == int(np.argmin(middle))


# ------------------------------------------------------------------------------
# Segment frequencies
# ------------------------------------------------------------------------------

def test_segment_frequency_known_and_its_drift_signed():
    rising = 1e-9 + np.arange(40) / 4.0e9
    frequency, drift = tuning.segment_frequency(rising, 1e-9, 1e-9 + 39 / 4.0e9)
    assert frequency == pytest.approx(4.0e9, rel=1e-9)
    assert abs(drift) < 1.0

    # frequency rising through the window reads a positive drift
    periods = 1 / np.linspace(3.99e9, 4.01e9, 39)
    rising = np.concatenate(([0.0], np.cumsum(periods)))
    frequency, drift = tuning.segment_frequency(rising, 0, rising[-1])
    assert 3.995e9 < frequency < 4.005e9
    assert 5e6 < drift < 15e6


def test_segment_frequency_too_few_crossings_fails():
    rising = np.arange(5) / 4.0e9
    with pytest.raises(ValueError, match="crossings"):
        tuning.segment_frequency(rising, 0, 1e-9)


def test_plan_and_windows():
    starts, reads = tuning.plan([4e-9, 2e-9], preamble=30e-9, read=2e-9)
    assert starts == pytest.approx([0.0, 30e-9, 36e-9])
    assert np.ravel(reads) == pytest.approx([28e-9, 30e-9, 34e-9, 36e-9, 38e-9, 40e-9])
    assert tuning.lead_settles(6, lead=(4e-9, 3e-9), settle=2e-9) == [4e-9, 3e-9, 2e-9, 2e-9, 2e-9, 2e-9]


def test_whole_periods_of_each_segment():
    settles = tuning.whole_periods([2e-9, 2e-9], 1.5e-9, [4.0e9, 3.9e9])
    assert (settles[0] + 1.5e-9) * 4.0e9 == pytest.approx(14)
    assert (settles[1] + 1.5e-9) * 3.9e9 == pytest.approx(14)
    assert settles[1] > settles[0] > 2e-9 - 1e-18
    with pytest.raises(ValueError):
        tuning.whole_periods([2e-9], 1.5e-9, [4e9, 4e9])


# ------------------------------------------------------------------------------
# Code drivers
# ------------------------------------------------------------------------------

def test_code_drivers_step_only_changed_bits():
    text = oscdeck.code_drivers([(0, 32, 0, 8), (10e-9, 32, 2, 8), (20e-9, 33, 2, 8)], 1.8)
    lines = dict(line.split(" ", 1) for line in text.splitlines())
    assert lines["Vc_fine0"].startswith("c_fine0 0 PWL(0.000000e+00 0 1.000000e-08 0 1.010000e-08 1.8")
    assert lines["Vc_fine2"] == "c_fine2 0 0"
    assert lines["Vc_band5"] == "c_band5 0 1.8"
    assert "2.000000e-08 0 2.010000e-08 1.8" in lines["Vc_band0"]
    assert lines["Vc_gain3"] == "c_gain3 0 1.8"
    assert lines["Rc_fine0"] == "c_fine0 fine0 500"
    with pytest.raises(ValueError):
        oscdeck.code_drivers([(0, 64, 0, 8)], 1.8)
    with pytest.raises(ValueError):
        oscdeck.code_drivers([(1e-9, 32, 0, 8)], 1.8)


# ------------------------------------------------------------------------------
# Fine bench figures
# ------------------------------------------------------------------------------

def test_fine_steps_known_answer_and_both_orders():
    steps = np.full(64, 400e3)
    steps[40] = 800e3
    steps[10] = -50e3
    frequencies = 4.0e9 - np.concatenate(([0.0], np.cumsum(steps)))
    found = fine.step_figures(frequencies, np.zeros(65))
    assert found["step_max_khz"] == pytest.approx(800)
    assert found["step_max_code"] == 40
    assert found["step_min_khz"] == pytest.approx(-50)
    assert found["step_min_code"] == 10
    assert found["range_mhz"] == pytest.approx(steps.sum() / 1e6)

    steps[[40, 10]] = steps[[10, 40]]
    frequencies = 4.0e9 - np.concatenate(([0.0], np.cumsum(steps)))
    found = fine.step_figures(frequencies, np.zeros(65))
    assert found["step_max_code"] == 10
    assert found["step_min_code"] == 40


def test_fine_step_error_from_the_windows_drift():
    frequencies = 4.0e9 - 400e3 * np.arange(65)
    drifts = np.zeros(65)
    drifts[20] = 30e3
    found = fine.step_figures(frequencies, drifts)
    assert found["step_error_pct"] == pytest.approx(7.5)
    assert found["step_spread_pct"] == pytest.approx(0, abs=1e-6)


def test_fine_steps_reversed_or_short_fail():
    with pytest.raises(ValueError):
        fine.step_figures(4.0e9 + 400e3 * np.arange(65), np.zeros(65))
    with pytest.raises(ValueError):
        fine.step_figures([4.0e9, 3.9e9], [0, 0])
    with pytest.raises(ValueError):
        fine.step_figures(4.0e9 - 400e3 * np.arange(65), np.zeros(64))


# ------------------------------------------------------------------------------
# Tune bench figures
# ------------------------------------------------------------------------------

def table_of(bands, fine_scale=1.0):
    return {band: (tank(band, 0), tank(band, 63 * fine_scale)) for band in bands}


def test_tune_figures_known_answer():
    table = table_of(range(64))
    found = tune.band_figures(table)
    meets = [band for band in range(64) if tank(band, 63) <= 4.1e9 and tank(band, 0) >= 3.9e9]
    assert (found["band_first"], found["band_last"]) == (meets[0], meets[-1])
    ranges = [tank(band, 0) - tank(band, 63) for band in meets]
    steps = [(tank(b, 0) - tank(b + 1, 0) + tank(b, 63) - tank(b + 1, 63)) / 2 for b in meets[:-1]]
    overlaps = [tank(b + 1, 0) - tank(b, 63) for b in meets[:-1]]
    assert found["fine_range_min_mhz"] == pytest.approx(min(ranges) / 1e6)
    assert found["band_step_max_mhz"] == pytest.approx(max(steps) / 1e6)
    assert found["band_step_max_band"] == meets[int(np.argmax(steps))]
    assert found["overlap_min_mhz"] == pytest.approx(min(overlaps) / 1e6)
    assert found["fine_range_ratio"] == pytest.approx(min(ranges) / max(steps))


def test_tune_overlap_goes_negative_with_a_short_fine_range():
    found = tune.band_figures(table_of(range(64), fine_scale=0.2))
    assert found["overlap_min_mhz"] < 0
    assert found["fine_range_ratio"] < 1


def test_tune_missing_band_or_reversed_fails():
    table = table_of(range(64))
    meets = [band for band in range(64) if tank(band, 63) <= 4.1e9 and tank(band, 0) >= 3.9e9]
    del table[meets[0] + 2]
    with pytest.raises(ValueError, match="not run"):
        tune.band_figures(table)
    table = table_of(list(range(meets[0], meets[-1] + 1)))
    with pytest.raises(ValueError, match="beside it"):
        tune.band_figures(table)
    table = table_of(range(64))
    table[meets[1]] = table[meets[1]][::-1]
    with pytest.raises(ValueError, match="not slower"):
        tune.band_figures(table)
