# ==============================================================================
# test_loop.py              logic closed around the small phase model
# ==============================================================================

import math

import cocotb
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge

from logic_bench import (AUTO_RESTART, FAIL, FAIL_RAIL, GAIN_STATE, LOCKED, START, START_TRACK,
                         fine_code, phase_bits, start_clock_and_reset, start_track, state)
from phase_small import PhaseSmall

KFINE_HZ = 0.4e6
FREF_HZ = 125e6
IDEAL_CODE = 30.37
START_CODE = 25.0
CYCLES = 3000
STEADY = 1500
WANDER_LIMIT_PS = 1.0
MEAN_LIMIT_LSB = 0.25


@cocotb.test()
@cocotb.parametrize(beta=[0.32, 0.19, 0.45])
async def closed_loop_converges(dut, beta):
    model = PhaseSmall(32 * FREF_HZ + KFINE_HZ * IDEAL_CODE, KFINE_HZ, beta, FREF_HZ)
    await start_clock_and_reset(dut)
    dut.phase.value = phase_bits(12)
    await start_track(dut, START_CODE)

    codes = []
    lock_cycle = None
    for cycle in range(CYCLES):
        # the code registered at the last rising edge holds for this logic cycle
        await FallingEdge(dut.clk)
        code = fine_code(dut)
        codes.append(code)
        dut.early.value = int(model.logic_cycle(code))
        await RisingEdge(dut.clk)
        await ReadOnly()
        if lock_cycle is None and int(dut.locked.value):
            lock_cycle = cycle + 1

    phases_ps = [model.to_ps(phi) for phi in model.history[-2 * STEADY:]]
    wander_ps = math.sqrt(sum(p * p for p in phases_ps) / len(phases_ps))
    mean_phase_ps = sum(phases_ps) / len(phases_ps)
    mean_code = sum(codes[-STEADY:]) / STEADY
    dut._log.info("beta %.2f: lock at cycle %s, phase wander %.3f ps rms (mean %.3f ps), "
                  "fine code mean %.4f against ideal %.4f",
                  beta, lock_cycle, wander_ps, mean_phase_ps, mean_code, model.ideal_code())

    assert lock_cycle is not None, "no lock"
    assert state(dut) == LOCKED and int(dut.locked.value) == 1, "lock not held to the end"
    assert wander_ps < WANDER_LIMIT_PS, f"phase wander {wander_ps:.3f} ps rms"
    assert abs(mean_code - model.ideal_code()) < MEAN_LIMIT_LSB, \
        f"fine code mean {mean_code:.4f} against {model.ideal_code():.4f}"


@cocotb.test()
@cocotb.parametrize(auto_restart=[False, True])
async def target_beyond_fine_range(dut, auto_restart):
    """The oscillator needs code 70, above the array, so the code sits on the rail."""
    model = PhaseSmall(32 * FREF_HZ + KFINE_HZ * 70.0, KFINE_HZ, 0.32, FREF_HZ)
    await start_clock_and_reset(dut)
    dut.phase.value = phase_bits(12)
    control = START | START_TRACK | (AUTO_RESTART if auto_restart else 0)
    await start_track(dut, 58.0, control=control)

    states = []
    for cycle in range(800):
        await FallingEdge(dut.clk)
        dut.early.value = int(model.logic_cycle(fine_code(dut)))
        await RisingEdge(dut.clk)
        await ReadOnly()
        states.append(state(dut))
        if states[-1] == FAIL:
            break

    dut._log.info("auto-restart %s: final state %d after %d cycles, restarts %d",
                  auto_restart, states[-1], len(states),
                  sum(1 for a, b in zip(states, states[1:]) if b == GAIN_STATE and a != GAIN_STATE))
    if auto_restart:
        assert GAIN_STATE in states
    else:
        assert states[-1] == FAIL and int(dut.seq.fail_code.value) == FAIL_RAIL
        assert int(dut.locked.value) == 0 and int(dut.inj_en.value) == 0
