# ==============================================================================
# test_units.py             unit checks of the hodpulse control logic
# ==============================================================================

import cocotb
from cocotb.triggers import ClockCycles, FallingEdge, ReadOnly, RisingEdge

from logic_bench import (ABORT, ACQUIRE_SET, ARM_CYCLES, AUTO_RESTART, BAND, BAND_COUNT,
                         CAL_OFF, CALIBRATE, CODE, CONTROL, FAIL, FAIL_RAIL, FAIL_SLIP, FINE, FRAC,
                         GAIN, GAIN_COUNT, GAIN_RULE, GAIN_STATE, IDLE, INTEGRATOR, LOCK_COUNT,
                         LOCKED, PHASE, SETTLE, SETTLE_COUNT, SHIFT, START, START_TRACK, STATUS,
                         TIMEOUT, TRACK, TRIM, WIDTH, WINDOW, fine_code, fixed, integrator,
                         phase_bits, read, shift_word, start_clock_and_reset, start_track, state,
                         write)

ONE = 1 << FRAC
TOP = (64 << FRAC) - 1


async def alternate_early(dut, cycles):
    """Toggle early every cycle so that the integrator stays put on average."""
    for n in range(cycles):
        await FallingEdge(dut.clk)
        dut.early.value = n & 1


# ------------------------------------------------------------------------------
# Registers
# ------------------------------------------------------------------------------

@cocotb.test()
async def registers_read_back(dut):
    await start_clock_and_reset(dut)
    defaults = {BAND: 32, FINE: fixed(32), GAIN: 8, TRIM: 8, WIDTH: 0, LOCK_COUNT: 64,
                WINDOW: 2, SHIFT: shift_word(5, 2, 32), CONTROL: 0, SETTLE_COUNT: 0x440,
                GAIN_COUNT: (39 << 8) | 96, GAIN_RULE: (11 << 8) | 9, BAND_COUNT: (64 << 8) | 32,
                ACQUIRE_SET: (16 << 8) | (2 << 4) | 4, CALIBRATE: (64 << 8) | (6 << 4) | 4,
                TIMEOUT: 1024}
    for addr, value in defaults.items():
        got = await read(dut, addr)
        assert got == value, f"register {addr:#x} resets to {got:#x}, expected {value:#x}"

    values = {BAND: 0x2A, FINE: fixed(17.375), GAIN: 0x5, TRIM: 0xC, WIDTH: 0x1,
              LOCK_COUNT: 0x2D3, WINDOW: 0x25, SHIFT: 0x7B9, SETTLE_COUNT: 0x9A5,
              GAIN_COUNT: 0x5A3C, GAIN_RULE: 0x2E15, BAND_COUNT: 0x4127, ACQUIRE_SET: 0x2E73,
              CALIBRATE: 0x8A53, TIMEOUT: 0xB0D}
    for addr, value in values.items():
        await write(dut, addr, value)
    for addr, value in values.items():
        got = await read(dut, addr)
        assert got == value, f"register {addr:#x} reads {got:#x} after writing {value:#x}"

    assert int(dut.band.value) == 0x2A
    assert int(dut.gain.value) == 0x5
    assert int(dut.strobe_trim.value) == 0xC
    assert int(dut.width.value) == 0x1
    assert await read(dut, CODE) == 17, "fine code in IDLE must follow the preset integer"
    assert await read(dut, INTEGRATOR) == fixed(17.375)

    await write(dut, CONTROL, START_TRACK | AUTO_RESTART | CAL_OFF)
    assert await read(dut, CONTROL) == START_TRACK | AUTO_RESTART | CAL_OFF
    assert await read(dut, STATUS) & 0xF == IDLE, "writing the mode bits alone must not start"

    dut.phase.value = phase_bits(21)
    await ClockCycles(dut.clk, 3)
    assert await read(dut, PHASE) == 0x20 | 21


@cocotb.test()
async def phase_decode_every_count(dut):
    await start_clock_and_reset(dut)
    for count in range(32):
        dut.phase.value = phase_bits(count)
        await ClockCycles(dut.clk, 2)
        got = await read(dut, PHASE)
        assert got == 0x20 | count, f"count {count} reads {got:#x}"
    for pattern in (0x05, 0xF7, 0x3C, 0xAA):
        dut.phase.value = pattern
        await ClockCycles(dut.clk, 2)
        got = await read(dut, PHASE)
        assert not got & 0x20, f"invalid Johnson pattern {pattern:#04x} reads as valid"


# ------------------------------------------------------------------------------
# Integrator
# ------------------------------------------------------------------------------

@cocotb.test()
async def ftl_step_sign_and_size(dut):
    await start_clock_and_reset(dut)
    for shift in (5, 3, 0):
        await write(dut, CONTROL, ABORT)
        dut.early.value = 1
        await start_track(dut, 20.0, shift=shift)
        await ClockCycles(dut.clk, 4)
        before = integrator(dut)
        await ClockCycles(dut.clk, 1 << shift)
        after = integrator(dut)
        assert after - before == ONE, f"shift {shift}: early = 1 moved {after - before}, expected {ONE}"

        await FallingEdge(dut.clk)
        dut.early.value = 0
        await ClockCycles(dut.clk, 4)
        before = integrator(dut)
        await ClockCycles(dut.clk, 1 << shift)
        after = integrator(dut)
        assert before - after == ONE, f"shift {shift}: early = 0 moved {after - before}, expected -{ONE}"


@cocotb.test()
async def ftl_saturates_at_both_rails(dut):
    await start_clock_and_reset(dut)
    dut.early.value = 1
    await start_track(dut, 63.0 + 1000 / ONE, shift=4)
    codes = []
    for _ in range(60):
        await RisingEdge(dut.clk)
        await ReadOnly()
        codes.append(fine_code(dut))
    assert integrator(dut) == TOP, f"upper rail is {integrator(dut):#x}, expected {TOP:#x}"
    assert max(codes) == 64 and min(codes[-40:]) >= 63

    await FallingEdge(dut.clk)
    await write(dut, CONTROL, ABORT)
    dut.early.value = 0
    await start_track(dut, 30 / ONE, shift=4)
    await ClockCycles(dut.clk, 20)
    await ReadOnly()
    assert integrator(dut) == 0, f"lower rail is {integrator(dut):#x}, expected 0"
    assert fine_code(dut) == 0


@cocotb.test()
async def rail_for_256_cycles_is_loss_of_lock(dut):
    await start_clock_and_reset(dut)
    dut.early.value = 1
    await start_track(dut, 62.9, shift=0)
    seen = 0
    while state(dut) in (TRACK, LOCKED) and seen < 400:
        await RisingEdge(dut.clk)
        await ReadOnly()
        seen += 1
    assert state(dut) == FAIL, f"state {state(dut)} after {seen} cycles at the rail"
    assert int(dut.seq.fail_code.value) == FAIL_RAIL
    # the integer code reaches 63 one edge after entry; lock may be asserted meanwhile,
    # since the window alone does not exclude a rail
    assert 256 <= seen <= 260, f"rail loss after {seen} cycles"

    await FallingEdge(dut.clk)
    await write(dut, CONTROL, ABORT)
    await start_track(dut, 62.9, shift=0, control=START | START_TRACK | AUTO_RESTART)
    for _ in range(300):
        await RisingEdge(dut.clk)
        await ReadOnly()
        if state(dut) == GAIN_STATE:
            break
    assert state(dut) == GAIN_STATE, "auto-restart must return to GAIN after a rail loss"
    assert int(dut.inj_en.value) == 0 and int(dut.div_rst.value) == 0
    assert int(dut.band.value) == 32 and int(dut.locked.value) == 0


# ------------------------------------------------------------------------------
# Modulator and decoder
# ------------------------------------------------------------------------------

@cocotb.test()
async def modulator_mean_follows_fraction(dut):
    await start_clock_and_reset(dut)
    for target in (20.0, 20.125, 20.5, 33.73, 41.999):
        await write(dut, CONTROL, ABORT)
        dut.early.value = 1
        await start_track(dut, target, shift=10)
        codes, values = [], []
        for n in range(1024):
            await FallingEdge(dut.clk)
            dut.early.value = n & 1
            await RisingEdge(dut.clk)
            await ReadOnly()
            codes.append(fine_code(dut))
            values.append(integrator(dut) / ONE)
        mean_code = sum(codes) / len(codes)
        mean_value = sum(values) / len(values)
        dut._log.info("fraction %.4f: code mean %.5f, integrator mean %.5f",
                      target, mean_code, mean_value)
        assert abs(mean_value - target) <= 2 / ONE
        assert abs(mean_code - target) <= 1 / 256, \
            f"code mean {mean_code:.5f} against the fraction {target:.5f}"


@cocotb.test()
async def thermometer_codes(dut):
    await start_clock_and_reset(dut)
    for code in (0, 1, 63):
        await write(dut, FINE, fixed(code))
        await ClockCycles(dut.clk, 2)
        await ReadOnly()
        bits = int(dut.fine.value)
        assert bits == (1 << code) - 1, f"code {code} gives {bits:016x}"
        await FallingEdge(dut.clk)

    dut.early.value = 1
    await start_track(dut, 63.0 + 1023 / ONE, shift=10)
    full = 0
    for _ in range(40):
        await RisingEdge(dut.clk)
        await ReadOnly()
        if int(dut.thermo.code.value) == 64:
            assert int(dut.fine.value) == (1 << 64) - 1
            full += 1
    assert full >= 30, f"code 64 seen in {full} of 40 cycles"


# ------------------------------------------------------------------------------
# Latency
# ------------------------------------------------------------------------------

@cocotb.test()
async def early_to_fine_is_two_cycles(dut):
    await start_clock_and_reset(dut)
    dut.early.value = 1
    await start_track(dut, 20.0, shift=0)
    await ClockCycles(dut.clk, 6)

    # early falls before edge k, where the first synchroniser flop takes it
    await FallingEdge(dut.clk)
    dut.early.value = 0
    codes = []
    for _ in range(5):
        await RisingEdge(dut.clk)
        await ReadOnly()
        codes.append(fine_code(dut))
    steps = [b - a for a, b in zip(codes, codes[1:])]
    dut._log.info("codes after edges k..k+4: %s", codes)
    assert steps == [1, -1, -1, -1], f"fine steps after edge k: {steps}, expected a turn at k+2"


# ------------------------------------------------------------------------------
# Lock detector
# ------------------------------------------------------------------------------

async def lock_edge(dut, lock_count, limit=400):
    """Edges from TRACK entry until locked rises, with early alternating."""
    await start_track(dut, 30.5, shift=5, lock_count=lock_count)
    assert state(dut) == TRACK and int(dut.inj_en.value) == 1 and int(dut.div_rst.value) == 0
    for edge in range(1, limit):
        await FallingEdge(dut.clk)
        dut.early.value = edge & 1
        await RisingEdge(dut.clk)
        await ReadOnly()
        if int(dut.locked.value):
            return edge
    return None


@cocotb.test()
async def lock_after_exactly_lock_count(dut):
    await start_clock_and_reset(dut)
    for lock_count in (16, 64, 5):
        await write(dut, CONTROL, ABORT)
        edge = await lock_edge(dut, lock_count)
        assert edge == ARM_CYCLES + lock_count, \
            f"lock count {lock_count}: locked at edge {edge}, expected {ARM_CYCLES + lock_count}"
        assert state(dut) == LOCKED


@cocotb.test()
async def code_outside_window_restarts_count(dut):
    await start_clock_and_reset(dut)
    dut.early.value = 1
    await start_track(dut, 20.0, shift=2, lock_count=16, window=2)
    await ClockCycles(dut.clk, 100)
    await ReadOnly()
    assert int(dut.locked.value) == 0, "a code moving 1 LSB in 4 cycles must not lock with window 2"


@cocotb.test()
async def slip_rules(dut):
    await start_clock_and_reset(dut)
    reference = 31
    dut.phase.value = phase_bits(reference)
    edge = await lock_edge(dut, 16)
    assert edge == ARM_CYCLES + 16

    # one-count flicker, across the wrap too, keeps lock
    for n in range(80):
        await FallingEdge(dut.clk)
        dut.early.value = n & 1
        dut.phase.value = phase_bits(reference + (0, 1, 0, -1)[n % 4])
    await ReadOnly()
    assert int(dut.locked.value) == 1, "one-count flicker cleared lock"

    # two counts for three cycles is not yet a slip
    for n in range(3):
        await FallingEdge(dut.clk)
        dut.phase.value = phase_bits(reference + 2)
    for n in range(8):
        await FallingEdge(dut.clk)
        dut.phase.value = phase_bits(reference)
    await ReadOnly()
    assert int(dut.locked.value) == 1, "three cycles off by two counts cleared lock"

    # an invalid Johnson pattern is unknown, so three cycles of it are tolerated
    for n in range(3):
        await FallingEdge(dut.clk)
        dut.phase.value = 0x155
    for n in range(8):
        await FallingEdge(dut.clk)
        dut.phase.value = phase_bits(reference)
    await ReadOnly()
    assert int(dut.locked.value) == 1, "three invalid samples cleared lock"

    # a persistent two-count change clears it
    await FallingEdge(dut.clk)
    dut.phase.value = phase_bits(reference - 2)
    cycles = 0
    while int(dut.locked.value) and cycles < 20:
        await RisingEdge(dut.clk)
        await ReadOnly()
        cycles += 1
    assert int(dut.locked.value) == 0, "a two-count change did not clear lock"
    dut._log.info("lock cleared %d edges after the phase moved", cycles)
    assert cycles == 2 + 4, f"lock cleared after {cycles} edges, expected 6"
    assert state(dut) == FAIL and int(dut.seq.fail_code.value) == FAIL_SLIP
    assert int(dut.inj_en.value) == 0

    # with auto-restart the sequencer goes round again
    await FallingEdge(dut.clk)
    dut.phase.value = phase_bits(reference)
    await write(dut, CONTROL, ABORT)
    await start_track(dut, 30.5, lock_count=16, control=START | START_TRACK | AUTO_RESTART)
    await ClockCycles(dut.clk, ARM_CYCLES + 20)
    await FallingEdge(dut.clk)
    dut.phase.value = phase_bits(reference + 5)
    seen = []
    for _ in range(20):
        await RisingEdge(dut.clk)
        await ReadOnly()
        seen.append(state(dut))
    assert LOCKED in seen and seen[-1] == GAIN_STATE, f"states after the slip: {seen}"
    assert await read(dut, STATUS) & 0x100, "lost-lock flag not set"


# ------------------------------------------------------------------------------
# Sequencer
# ------------------------------------------------------------------------------

@cocotb.test()
async def start_enters_settle(dut):
    """A plain start runs SETTLE at band 32 and fine 32 with the divider running, then GAIN."""
    await start_clock_and_reset(dut)
    await write(dut, BAND, 5)
    await write(dut, FINE, fixed(7.5))
    await write(dut, CONTROL, START)
    await RisingEdge(dut.clk)
    await ReadOnly()
    assert state(dut) == SETTLE
    await ClockCycles(dut.clk, 2)
    await ReadOnly()
    assert int(dut.band.value) == 32 and fine_code(dut) == 32
    assert int(dut.inj_en.value) == 0 and int(dut.locked.value) == 0 and int(dut.div_rst.value) == 0
    # SETTLE was seen after the first edge, so the edge that leaves it is the 65th
    edge = 3
    while state(dut) == SETTLE and edge < 100:
        await RisingEdge(dut.clk)
        await ReadOnly()
        edge += 1
    assert state(dut) == GAIN_STATE and edge - 1 == 64, f"SETTLE lasted {edge - 1} cycles, expected 64"
    await ClockCycles(dut.clk, 2)
    await ReadOnly()
    assert fine_code(dut) == 0, "GAIN must count at fine 0 first"

    await FallingEdge(dut.clk)
    await write(dut, CONTROL, ABORT)
    await RisingEdge(dut.clk)
    await ReadOnly()
    assert state(dut) == IDLE and int(dut.div_rst.value) == 1
    await FallingEdge(dut.clk)
    assert await read(dut, BAND) == 5, "IDLE must return the band preset"
