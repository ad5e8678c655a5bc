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
STATUS, CODE, INTEGRATOR, PHASE = 0xC, 0xD, 0xE, 0xF

START, START_TRACK, AUTO_RESTART, ABORT = 1, 2, 4, 8

IDLE, RESTART, TRACK, LOCKED, FAIL = 0, 1, 2, 3, 7
FAIL_NONE, FAIL_NOT_BUILT, FAIL_SLIP, FAIL_RAIL = 0, 1, 2, 3

SETTLE = 4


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


async def start_track(dut, preset, shift=5, lock_count=64, window=2, control=START | START_TRACK):
    """Presets, then start; returns once the start write has been taken (edge T0 passed)."""
    await write(dut, FINE, fixed(preset))
    await write(dut, SHIFT, shift)
    await write(dut, LOCK_COUNT, lock_count)
    await write(dut, WINDOW, window)
    await write(dut, CONTROL, control)
    # the start pulse is registered at the write edge and acted on one edge later
    await RisingEdge(dut.clk)
    await ReadOnly()
