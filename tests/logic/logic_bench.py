# ==============================================================================
# logic_bench.py            shared drivers and checks for the logic tests
# ==============================================================================

from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, ReadOnly, RisingEdge, Timer

PERIOD_NS = 16
FRAC = 10

# ------------------------------------------------------------------------------
# Register map
# ------------------------------------------------------------------------------

CONTROL, BAND, FINE, GAIN, TRIM, WIDTH, LOCK_COUNT, WINDOW, SHIFT = range(9)
SETTLE_COUNT, GAIN_COUNT, GAIN_RULE, BAND_COUNT, ACQUIRE_SET, CALIBRATE, TIMEOUT = range(9, 16)
STATUS, CODE, INTEGRATOR, PHASE, COUNT, ACQUIRE_CODE, CAL_SHIFT = range(0x10, 0x17)

START, START_TRACK, AUTO_RESTART, ABORT, CAL_OFF = 1, 2, 4, 8, 16

IDLE, SETTLE, GAIN_STATE, BAND_STATE, ALIGN, ACQUIRE, TRACK, LOCKED, FAIL = range(9)
FAIL_NONE, FAIL_BAND, FAIL_GAIN, FAIL_CAL, FAIL_TIMEOUT, FAIL_SLIP, FAIL_RAIL = range(7)
STATE_NAMES = ["IDLE", "SETTLE", "GAIN", "BAND", "ALIGN", "ACQUIRE", "TRACK", "LOCKED", "FAIL"]

# cycles from TRACK's entry to the lock detector's reference
ARM_CYCLES = 4


def shift_word(track, fast=2, fast_cycles=0):
    """SHIFT register: TRACK's gain, the fast gain and how many cycles it lasts."""
    return (fast_cycles << 8) | (fast << 4) | track


def phase_bits(count):
    """phase[8:0] for a count 0..31: Johnson state in bits 7..0, d2 in bit 8."""
    step, second_half = divmod(count % 32, 2)
    johnson = (1 << step) - 1 if step <= 8 else (0xFF << (step - 8)) & 0xFF
    return johnson | ((0 if second_half else 1) << 8)


def fixed(value):
    """Fine preset register word for a fractional code."""
    return int(round(value * (1 << FRAC))) & 0xFFFF


async def start_clock_and_reset(dut):
    Clock(dut.clk, PERIOD_NS, unit="ns").start()
    dut.rst_n.value = 0
    dut.early.value = 0
    dut.phase.value = phase_bits(10)
    dut.reg_write.value = 0
    dut.reg_addr.value = 0
    dut.reg_wdata.value = 0
    await ClockCycles(dut.clk, 3)
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1
    await ClockCycles(dut.clk, 3)
    await FallingEdge(dut.clk)


async def write(dut, addr, data):
    """One bus write, driven on the falling edge; returns at the next falling edge."""
    await FallingEdge(dut.clk)
    dut.reg_write.value = 1
    dut.reg_addr.value = addr
    dut.reg_wdata.value = data
    await FallingEdge(dut.clk)
    dut.reg_write.value = 0


async def read(dut, addr):
    """Combinational read at the next falling edge; returns just after it."""
    await FallingEdge(dut.clk)
    dut.reg_addr.value = addr
    await ReadOnly()
    value = int(dut.reg_rdata.value)
    await Timer(1, unit="ns")
    return value


def state(dut):
    return int(dut.seq.state.value)


def integrator(dut):
    return int(dut.ftl.value.value)


def fine_code(dut):
    """Number of units on, after checking that fine[63:0] is a thermometer."""
    bits = int(dut.fine.value)
    code = bin(bits).count("1")
    assert bits == (1 << code) - 1, f"fine is not a thermometer: {bits:016x}"
    return code


async def start_track(dut, preset, shift=5, lock_count=64, window=2, control=START | START_TRACK,
                      fast_cycles=0):
    """Presets, then start; returns once the start write has been taken (edge T0 passed)."""
    await write(dut, FINE, fixed(preset))
    await write(dut, SHIFT, shift_word(shift, fast_cycles=fast_cycles))
    await write(dut, LOCK_COUNT, lock_count)
    await write(dut, WINDOW, window)
    await write(dut, CONTROL, control)
    # the start pulse is registered at the write edge and acted on one edge later
    await RisingEdge(dut.clk)
    await ReadOnly()
