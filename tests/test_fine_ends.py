# ==============================================================================
# test_fine_ends.py         fine pair ends figures on known waveforms
# ==============================================================================

import sys

import numpy as np
import pytest

import fine_ends

DECK = ".param tstart=80n twin=16n tgain=90n tedge=100p rdrv=500\n"
STEP = 2.5e-12
FREQS = {(0, 8): 4.000e9, (1, 8): 3.9996e9, (32, 8): 3.9880e9, (33, 8): 3.9876e9,
         (63, 8): 3.9760e9, (64, 8): 3.9756e9, (0, 0): 4.01e9, (0, 15): 3.99e9}


def synthetic(freqs=FREQS, level=1.15, peak=0.8, source=(0.40, 0.36), vdsat=(0.12, 0.10)):
    """Tank at a stepped frequency, one value a window, with fixed levels."""
    windows = fine_ends.schedule(DECK)
    stop = windows[-1][3] + 1e-9
    time = np.arange(0.0, stop, STEP)
    frequency = np.full(time.size, freqs[(0, 8)])
    for code, gain, start, _ in windows[1:]:
        frequency[time >= start - fine_ends.SETTLE] = freqs[(code, gain)]
    phase = 2 * np.pi * np.cumsum(frequency) * STEP
    swing = peak / 2 * np.sin(phase)
    ripple = 0.05 * np.sin(2 * phase)
    return {"time": time, "v(tankp)": level + swing, "v(tankn)": level - swing,
            "v(ct)": np.full(time.size, level + 0.004),
            "sp": source[0] + ripple, "sn": source[1] - ripple,
            "satp": np.full(time.size, vdsat[0]), "satn": np.full(time.size, vdsat[1]),
            "ifine": np.where(time > 160e-9, 1.2e-3, 1.8e-3)}


def test_schedule_reads_the_deck():
    windows = fine_ends.schedule(DECK)
    assert [(code, gain) for code, gain, _, _ in windows] == fine_ends.WINDOWS
    assert windows[0][2] == pytest.approx(80e-9 - 10.5e-9)
    assert windows[1][2] == pytest.approx(85e-9)
    assert windows[5][2] == pytest.approx(80e-9 + 4 * 16e-9 + 5e-9)
    assert windows[6][2] == pytest.approx(80e-9 + 5 * 16e-9 + 90e-9 - 10.5e-9)
    assert windows[7][2] == pytest.approx(80e-9 + 5 * 16e-9 + 180e-9 - 10.5e-9)
    assert all(stop - start == pytest.approx(10e-9) for _, _, start, stop in windows)


@pytest.mark.parametrize("text, message", [
    (".param twin=16n tgain=90n\n", "tstart"),
    (".param tstart=80n tgain=90n\n", "twin"),
    (".param tstart=80n twin=16n\n", "tgain"),
    (".param tstart=80n twin=8n tgain=90n\n", "too short"),
    (".param tstart=20n twin=16n tgain=90n\n", "too short"),
    (".param tstart=80n twin=16n tgain=20n\n", "too short"),
    (".param tstart=80n twin=16q tgain=90n\n", "cannot read"),
])
def test_schedule_bad_deck_raises(text, message):
    with pytest.raises(ValueError, match=message):
        fine_ends.schedule(text)


def test_known_steps_levels_and_headroom():
    result = fine_ends.figures(synthetic(), fine_ends.schedule(DECK))
    assert result["step_0_khz"] == pytest.approx(400, abs=2)
    assert result["step_1_to_32_khz"] == pytest.approx(11.6e6 / 31 / 1e3, abs=2)
    assert result["step_32_khz"] == pytest.approx(400, abs=2)
    assert result["step_63_khz"] == pytest.approx(400, abs=2)
    assert result["range_mhz"] == pytest.approx(24.4, abs=0.01)
    assert result["steps_positive"] == 1
    assert result["level_v"] == pytest.approx(1.15, abs=1e-3)
    assert result["ct_v"] == pytest.approx(1.154, abs=1e-3)
    assert result["amplitude_v"] == pytest.approx(0.8, abs=0.01)
    assert result["trough_v"] == pytest.approx(0.75, abs=0.01)
    assert result["headroom_v"] == pytest.approx(0.26, abs=1e-3)
    assert result["headroom_gain15_v"] == pytest.approx(0.26, abs=1e-3)
    assert abs(result["gain8_code32_drift_khz"]) < 20
    assert result["gain8_code32_current_ma"] == pytest.approx(1.8)
    assert result["gain0_code0_current_ma"] == pytest.approx(1.2)


@pytest.mark.parametrize("source, vdsat, expected", [
    ((0.40, 0.36), (0.12, 0.10), 0.26),
    ((0.36, 0.40), (0.10, 0.12), 0.26),
    ((0.40, 0.36), (0.05, 0.20), 0.16),
    ((0.36, 0.40), (0.20, 0.05), 0.16),
])
def test_headroom_takes_the_smaller_tail(source, vdsat, expected):
    result = fine_ends.figures(synthetic(source=source, vdsat=vdsat), fine_ends.schedule(DECK))
    assert result["headroom_v"] == pytest.approx(expected, abs=1e-3)


def test_reversed_step_is_flagged():
    freqs = dict(FREQS)
    freqs[(33, 8)] = freqs[(32, 8)] + 100e3
    result = fine_ends.figures(synthetic(freqs=freqs), fine_ends.schedule(DECK))
    assert result["step_32_khz"] == pytest.approx(-100, abs=2)
    assert result["step_min_khz"] == pytest.approx(-100, abs=2)
    assert result["steps_positive"] == 0


def test_trough_takes_the_lowest_code():
    data = synthetic()
    late = data["time"] > 128e-9
    data["v(tankp)"][late] -= 0.1
    data["v(tankn)"][late] -= 0.1
    result = fine_ends.figures(data, fine_ends.schedule(DECK))
    assert result["trough_v"] == pytest.approx(0.65, abs=0.01)
    assert result["level_v"] == pytest.approx(1.15, abs=1e-3)


def test_dead_tank_raises():
    data = synthetic()
    dead = data["time"] > 96e-9
    data["v(tankp)"][dead] = 1.15
    data["v(tankn)"][dead] = 1.15
    with pytest.raises(ValueError):
        fine_ends.figures(data, fine_ends.schedule(DECK))


def test_missing_run_folder_raises(tmp_path):
    (tmp_path / "deck.cir").write_text(DECK)
    with pytest.raises(FileNotFoundError):
        fine_ends.measure(tmp_path, tmp_path / "deck.cir")


def test_garbled_waves_raise(tmp_path):
    (tmp_path / "deck.cir").write_text(DECK)
    (tmp_path / fine_ends.WAVES).write_text("0 1.1 1.1 1.1 0.4 0.4 0.1 0.1 1e-3\n1e-12 1.1 1.1 oops 0.4 0.4 0.1 0.1 1e-3\n")
    with pytest.raises(ValueError, match="does not parse"):
        fine_ends.measure(tmp_path, tmp_path / "deck.cir")


# ------------------------------------------------------------------------------
# ct settling
# ------------------------------------------------------------------------------

GAIN_HOLD = 80e-9 + 5 * 16e-9


def test_settled_ct_passes():
    result = fine_ends.figures(synthetic(), fine_ends.schedule(DECK))
    assert result["ct_drift_max_mv"] == pytest.approx(0, abs=0.01)
    assert result["ct_offset_max_mv"] == pytest.approx(0, abs=0.01)
    assert result["ct_settled"] == 1


@pytest.mark.parametrize("slope, expected", [(0.3e6, 3.0), (-0.3e6, -3.0), (0.1e6, 1.0)])
def test_ct_drift_is_read_against_the_span_before(slope, expected):
    data = synthetic()
    before = GAIN_HOLD + 180e-9 - 20.5e-9
    ramp = data["time"] > before
    data["v(ct)"][ramp] += slope * (data["time"][ramp] - before)
    result = fine_ends.figures(data, fine_ends.schedule(DECK))
    assert result["gain15_code0_ct_drift_mv"] == pytest.approx(expected, abs=0.02)
    assert result["gain0_code0_ct_drift_mv"] == pytest.approx(0, abs=0.01)
    assert result["ct_settled"] == int(abs(expected) <= 2)


@pytest.mark.parametrize("offset, settled", [(0.008, 0), (-0.008, 0), (0.003, 1)])
def test_ct_away_from_its_level_is_unsettled(offset, settled):
    data = synthetic()
    data["v(ct)"][data["time"] > GAIN_HOLD] += offset
    result = fine_ends.figures(data, fine_ends.schedule(DECK))
    assert result["ct_offset_max_mv"] == pytest.approx(abs(offset) * 1e3, abs=0.01)
    assert result["ct_settled"] == settled
    assert ("gain0_code0_ct_v" in fine_ends.unsettled(result)) == (not settled)


def _write_run(folder, data):
    (folder / "deck.cir").write_text(DECK)
    columns = [data["time"]] + [data[name] for name in fine_ends.VECTORS]
    np.savetxt(folder / fine_ends.WAVES, np.column_stack(columns), fmt="%.9e",
               header=" ".join(["time"] + fine_ends.VECTORS), comments="")


@pytest.mark.parametrize("dip, code", [(0.0, 0), (0.1, 1)])
def test_run_fails_where_ct_has_not_settled(tmp_path, monkeypatch, capsys, dip, code):
    data = synthetic()
    hold = data["time"] > GAIN_HOLD + 90e-9
    data["v(ct)"][hold] -= dip * np.exp(-(data["time"][hold] - GAIN_HOLD - 90e-9) / 30e-9)
    _write_run(tmp_path, data)
    monkeypatch.setattr(sys, "argv", ["fine_ends.py", "--measure-only", "--dir", str(tmp_path),
                                      "--deck", str(tmp_path / "deck.cir")])
    assert fine_ends.main() == code
    assert ("has not settled" in capsys.readouterr().err) == bool(code)


def test_code_windows_are_not_checked_for_settling():
    data = synthetic()
    data["v(ct)"][(data["time"] > 96e-9) & (data["time"] < 160e-9)] -= 0.003
    result = fine_ends.figures(data, fine_ends.schedule(DECK))
    assert result["gain8_code32_ct_drift_mv"] == pytest.approx(-1.5, abs=0.01)
    assert result["ct_settled"] == 1
    assert fine_ends.unsettled(result) == ""


def test_unsettled_start_fails():
    data = synthetic()
    start = data["time"] < 75e-9
    data["v(ct)"][start] += 0.3e6 * (75e-9 - data["time"][start])
    result = fine_ends.figures(data, fine_ends.schedule(DECK))
    assert result["gain8_code0_ct_drift_mv"] == pytest.approx(-2.70, abs=0.02)
    assert result["ct_settled"] == 0
    assert "gain8_code0_ct_drift_mv" in fine_ends.unsettled(result)
