# ==============================================================================
# test_fine_grading.py      varactor grading from measured steps
# ==============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "sizing"))
import fine_grading  # noqa: E402


def measured(width, power=1.0, scale=5e4):
    """Steps of a tank whose sensitivity falls as Cs^-power at each unit's
    middle, in Hz, with scale in Hz per um at 149 fF."""
    _, middle = fine_grading.source_capacitance(width)
    return scale * width * (middle / fine_grading.CS_ZERO) ** -power


def test_grading_flattens_steps_and_holds_the_total():
    width = np.full(64, 2.2)
    step = measured(width)
    assert step[0] / step[-1] > 2.5
    new = fine_grading.grade(width, step)
    assert new.sum() == pytest.approx(width.sum(), abs=0.4)
    assert new[0] < new[-1]
    after = measured(new)
    assert np.ptp(after) / np.mean(after) < 0.03


def test_grading_scale_widens_the_span():
    width = np.full(64, 2.2)
    step = measured(width)
    new = fine_grading.grade(width, step, scale=1.15)
    assert new.sum() == pytest.approx(1.15 * width.sum(), abs=0.4)
    after = measured(new)
    assert np.ptp(after) / np.mean(after) < 0.03


def test_grading_tilt_sets_the_profile_and_its_sign():
    width = np.full(64, 2.2)
    step = measured(width)
    after = measured(fine_grading.grade(width, step, tilt=0.05))
    ends = after[:4].mean() / after[-4:].mean()
    assert ends == pytest.approx(1.05 / 0.95, rel=0.03)
    after = measured(fine_grading.grade(width, step, tilt=-0.05))
    assert after[:4].mean() < after[-4:].mean()


def test_local_correction_removes_one_large_unit():
    width = fine_grading.grade(np.full(64, 2.2), measured(np.full(64, 2.2)))
    width[0] *= 1.05
    step = measured(width)
    assert step[0] / np.mean(step[1:4]) > 1.04
    new = fine_grading.correct(width, step)
    assert new.sum() == pytest.approx(width.sum(), abs=0.4)
    after = measured(new)
    assert abs(after[0] / np.mean(after[1:4]) - 1) < 0.015


def test_steps_file_short_or_garbled_fails(tmp_path):
    path = tmp_path / "steps.csv"
    path.write_text("code,frequency_hz,drift_hz,step_hz\n0,4e9,0,4e5\n1,3.9996e9,0,\n")
    with pytest.raises(ValueError, match="1 steps"):
        fine_grading.steps(path)
    path.write_text("code,frequency_hz,drift_hz,step_hz\n" + "".join(f"{k},4e9,0,x\n" for k in range(64)))
    with pytest.raises(ValueError):
        fine_grading.steps(path)


def test_cell_units_read_and_rewritten():
    text = fine_grading.CELL.read_text()
    width = fine_grading.widths(text)
    assert len(width) == 64
    again = fine_grading.rewrite(text, width)
    assert np.array_equal(fine_grading.widths(again), width)
    with pytest.raises(ValueError, match="block"):
        fine_grading.rewrite(text.replace(fine_grading.BEGIN, "* units"), width)
    with pytest.raises(ValueError, match="units"):
        fine_grading.widths(text.replace("XVp40 ", "XVq40 "))
