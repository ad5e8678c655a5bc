# ==============================================================================
# test_fitted.py            stand-ins of the settling run and their fit
# ==============================================================================
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import fitted  # noqa: E402

CELLS = """* cells
.subckt dco_core tankp tankn vss ib_core
M1 tankp tankn vss vss nfet
.ends dco_core
.subckt fine_pair tankp tankn vdd vss ib_fine
M2 a b c d nfet
.ends fine_pair
.subckt band_bank tankp tankn vdd vss band0
.ends band_bank
.subckt div2 tankp tankn clk4 d2 ib_div vdd vss
.ends div2
.subckt div16 clk4 d2 ref_clk div32r rst vdd vss
.ends div16
.subckt bias vdd vss ib_core
R1 vdd ib_core 10k
.ends bias
"""


def aim(**change):
    figures = {"f_fine16": 4.0e9, "fine_step_hz": 400e3, "amplitude_v": 0.65, "divider_phase": 100e-12,
               "supply_a": 8e-3}
    figures.update(change)
    return figures


def test_subcircuits_by_name():
    blocks = fitted.subcircuits(CELLS)
    assert sorted(blocks) == ["band_bank", "bias", "dco_core", "div16", "div2", "fine_pair"]
    assert blocks["bias"].startswith(".subckt bias") and blocks["bias"].rstrip().endswith(".ends bias")


def test_mixed_netlist_swaps_the_five_cells_only():
    text = fitted.mixed_netlist(CELLS, fitted.START, 1.71)
    assert "M1 tankp" not in text and "M2 a b" not in text
    assert "R1 vdd ib_core 10k" in text
    assert "Bneg" in text and "out_high=1.71" in text and "out_high=1.8" not in text
    assert "cfix=1.273000e-12" in text and "delay=6.000000e-11" in text


def test_mixed_netlist_refuses_a_netlist_without_a_cell():
    with pytest.raises(RuntimeError):
        fitted.mixed_netlist(CELLS.replace("div16", "div17"), fitted.START, 1.8)


def test_a_close_run_fits():
    assert fitted.close_enough(fitted.misfit(aim(f_fine16=4.0e9 * (1 + 10e-6)), aim()))


@pytest.mark.parametrize("change", [{"f_fine16": 4.0e9 * (1 + 30e-6)}, {"f_fine16": 4.0e9 * (1 - 30e-6)},
                                    {"fine_step_hz": 440e3}, {"amplitude_v": 0.6},
                                    {"divider_phase": 103e-12}, {"divider_phase": 97e-12},
                                    {"supply_a": 8.5e-3}, {"supply_a": 7.5e-3}])
def test_a_far_run_does_not_fit(change):
    assert not fitted.close_enough(fitted.misfit(aim(**change), aim()))


def test_divider_misfit_wraps_on_the_tank_period():
    error = fitted.misfit(aim(divider_phase=249e-12), aim(divider_phase=1e-12))
    assert error["divider_ps"] == pytest.approx(-2.0, abs=1e-3)


@pytest.mark.parametrize("sign", [1, -1])
def test_improve_moves_each_parameter_the_right_way(sign):
    found = aim(f_fine16=4.0e9 * (1 + sign * 1e-3), fine_step_hz=400e3 * (1 + sign * 0.1),
                amplitude_v=0.65 * (1 + sign * 0.1), divider_phase=(100 - sign * 10) * 1e-12)
    better = fitted.improve(fitted.START, found, aim())
    assert math.copysign(1, better["cfix"] - fitted.START["cfix"]) == sign
    assert math.copysign(1, fitted.START["cunit"] - better["cunit"]) == sign
    assert math.copysign(1, fitted.START["itail_core"] - better["itail_core"]) == sign
    assert better["delay"] - fitted.START["delay"] == pytest.approx(sign * 10e-12, abs=1e-15)


def test_improve_keeps_the_divider_delay_positive():
    found = aim(divider_phase=150e-12)
    better = fitted.improve(fitted.START, found, aim(divider_phase=100e-12))
    assert better["delay"] == pytest.approx(60e-12 - 50e-12 + 250e-12, rel=1e-9)


@pytest.mark.parametrize("found_ma, drawn_ma", [(6.0, 7.0), (9.0, 4.0), (14.0, 0.0)])
def test_improve_draws_the_missing_supply_current_from_the_tank(found_ma, drawn_ma):
    better = fitted.improve(dict(fitted.START, idc_core=5e-3), aim(supply_a=found_ma * 1e-3), aim())
    assert better["idc_core"] == pytest.approx(drawn_ma * 1e-3, abs=1e-12)


def test_stand_in_core_carries_the_fitted_supply_current():
    text = fitted.stand_ins(dict(fitted.START, idc_core=7.25e-3), 1.8)["dco_core"]
    assert "idc=7.250000e-03" in text and "{idc/2}" in text


@pytest.mark.parametrize("late_ps", [2.0, -2.0, 4.0, -4.0])
def test_improve_leaves_a_close_divider_delay_alone(late_ps):
    found = aim(divider_phase=(100 + late_ps) * 1e-12)
    better = fitted.improve(fitted.START, found, aim())
    moved = 0 if abs(late_ps) <= fitted.DIVIDER_PS else -late_ps * 1e-12
    assert better["delay"] - fitted.START["delay"] == pytest.approx(moved, abs=1e-16)


def test_fit_stops_when_close_and_fails_when_it_never_is(tmp_path):
    calls = []

    def close(netlist, name):
        calls.append(name)
        return aim() if len(calls) > 1 else aim(f_fine16=4.1e9)

    netlist, params, history = fitted.fit(close, aim(), CELLS, 1.8, tmp_path)
    assert calls == ["fit0", "fit1"] and netlist.name == "mixed1.spice" and len(history) == 2
    with pytest.raises(RuntimeError):
        fitted.fit(lambda netlist, name: aim(amplitude_v=2.0), aim(), CELLS, 1.8, tmp_path)


def test_a_divider_without_a_place_is_left_unfitted():
    error = fitted.misfit(aim(divider_phase=140e-12), aim(divider_phase=None))
    assert error["divider_ps"] is None and fitted.close_enough(error)
    better = fitted.improve(fitted.START, aim(divider_phase=140e-12), aim(divider_phase=None))
    assert better["delay"] == fitted.START["delay"]
    with pytest.raises(RuntimeError):
        fitted.misfit(aim(divider_phase=None), aim())


@pytest.mark.parametrize("share", [1.7e-3, -0.8e-3])
def test_detune_moves_the_frequency_by_the_share(share):
    params = dict(fitted.START)
    frequency = 4.0e9
    total = 1 / ((2 * math.pi * frequency) ** 2 * fitted.L_COIL)
    moved = fitted.detune(params, share, frequency)
    assert (total / (total + moved["cfix"] - params["cfix"])) ** 0.5 - 1 == pytest.approx(share, rel=1e-6)
    assert moved["cunit"] == params["cunit"]
