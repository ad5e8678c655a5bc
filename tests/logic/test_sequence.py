# ==============================================================================
# test_sequence.py          cold start, calibration and loss of lock
# ==============================================================================

import cocotb
from cocotb.triggers import FallingEdge

from logic_bench import (ACQUIRE, ACQUIRE_CODE, ALIGN, AUTO_RESTART, BAND, BAND_STATE, CAL_SHIFT,
                         CONTROL, FAIL, FAIL_BAND, FAIL_CAL, FAIL_GAIN, FAIL_TIMEOUT, FINE, FRAC,
                         GAIN_STATE, LOCKED, SETTLE, SHIFT, START, START_TRACK, STATE_NAMES,
                         STATUS, TRACK, fine_code, fixed, phase_bits, read, shift_word,
                         start_clock_and_reset, state, write)
from startup_small import StartupSmall

ONE = 1 << FRAC
HALF_LSB = ONE // 2
COLD_START_LIMIT_US = 20.0


def signed16(word):
    return word - (1 << 16) if word & 0x8000 else word


class Closed:
    """The logic and the start-up model, one logic cycle at a time."""

    def __init__(self, dut, model):
        self.dut = dut
        self.model = model
        self.states = []
        self.trims = []
        self.codes = []
        self.locked = []

    async def run(self, cycles, until=None):
        dut = self.dut
        for _ in range(cycles):
            await FallingEdge(dut.clk)
            code = fine_code(dut)
            trim = int(dut.strobe_trim.value)
            early, count = self.model.logic_cycle(int(dut.band.value), code, int(dut.gain.value),
                                                  trim, int(dut.inj_en.value),
                                                  int(dut.div_rst.value))
            dut.early.value = int(early)
            dut.phase.value = phase_bits(count)
            self.states.append(state(dut))
            self.trims.append(trim)
            self.codes.append(code)
            self.locked.append(int(dut.locked.value))
            if until is not None and until(self):
                return True
        return False

    def cycles_in(self):
        """Cycles spent in each state, in the order first entered."""
        spent = {}
        for value in self.states:
            spent[STATE_NAMES[value]] = spent.get(STATE_NAMES[value], 0) + 1
        return spent

    def first(self, value):
        return self.states.index(value) if value in self.states else None

    def cold_start_us(self):
        """From the start to the first cycle in LOCKED."""
        first = self.first(LOCKED)
        return None if first is None else first * 2e6 / self.model.fref_hz


def calibrated(closed):
    return int(closed.dut.seq.cal_done.value) == 1 or closed.states[-1] == FAIL


async def cold_start(dut, model, control=START, cycles=4000, until=calibrated):
    await start_clock_and_reset(dut)
    closed = Closed(dut, model)
    await write(dut, CONTROL, control)
    await closed.run(cycles, until)
    return closed


async def shift_lsb(dut):
    return signed16(await read(dut, CAL_SHIFT)) / ONE


def log_run(dut, name, closed):
    dut._log.info("%s: %s, cold start %s us, final state %s, trim %d, fine code %d, band %d, gain %d",
                  name, closed.cycles_in(), closed.cold_start_us(),
                  STATE_NAMES[closed.states[-1]], closed.trims[-1], closed.codes[-1],
                  int(dut.band.value), int(dut.gain.value))


# ------------------------------------------------------------------------------
# Cold start
# ------------------------------------------------------------------------------

@cocotb.test()
@cocotb.parametrize(fref_mhz=[125.0, 121.9, 128.1])
async def cold_start_locks(dut, fref_mhz):
    model = StartupSmall(fref_hz=fref_mhz * 1e6, strobe_ps=3.0)
    closed = await cold_start(dut, model)
    log_run(dut, f"{fref_mhz} MHz", closed)

    order = [value for n, value in enumerate(closed.states) if n == 0 or closed.states[n - 1] != value]
    assert order == [SETTLE, GAIN_STATE, BAND_STATE, ALIGN, ACQUIRE, TRACK, LOCKED], \
        f"states {[STATE_NAMES[value] for value in order]}"
    assert closed.cold_start_us() < COLD_START_LIMIT_US
    assert int(dut.seq.cal_done.value) == 1
    shift = await shift_lsb(dut)
    assert abs(shift) < 0.5, f"calibration left {shift:.3f} LSB"
    band = int(dut.band.value)
    ideal = model.ideal_fine(band, int(dut.gain.value))
    assert 2 <= ideal <= 61, f"band {band} leaves the ideal code at {ideal:.2f}"



# ------------------------------------------------------------------------------
# Sweeps of the target and the divider's starting phase
# ------------------------------------------------------------------------------

BAND_STEP_FREF_HZ = 0.37e6      # one band step near 4 GHz, referred to fREF
SWEEP_POINTS = 8


@cocotb.test()
async def finding3_target_across_one_band_step(dut):
    """Every target across one band step must start inside the array and lock."""
    worst_us, codes = 0.0, []
    for point in range(SWEEP_POINTS + 1):
        fref = 125e6 + BAND_STEP_FREF_HZ * point / SWEEP_POINTS
        model = StartupSmall(fref_hz=fref, strobe_ps=3.0)
        closed = await cold_start(dut, model)
        band, gain = int(dut.band.value), int(dut.gain.value)
        ideal = model.ideal_fine(band, gain)
        start = closed.codes[closed.first(ALIGN) + 1]
        dut._log.info("fREF %.4f MHz: band %d, start code %d, ideal %.2f, cold start %s us",
                      fref / 1e6, band, start, ideal, closed.cold_start_us())
        assert closed.states[-1] == LOCKED and int(dut.seq.cal_done.value) == 1, \
            f"fREF {fref / 1e6:.4f} MHz ended in {STATE_NAMES[closed.states[-1]]}"
        assert 2 <= ideal <= 61 and abs(start - ideal) < 4, \
            f"fREF {fref / 1e6:.4f} MHz: start code {start} against ideal {ideal:.2f}"
        worst_us = max(worst_us, closed.cold_start_us())
        codes.append(start)
    dut._log.info("target sweep: worst cold start %.2f us, start codes %s", worst_us, codes)
    assert worst_us < COLD_START_LIMIT_US


@cocotb.test()
async def finding11_divider_phase_sweep(dut):
    """ALIGN must remove whatever phase the divider ran with before it."""
    worst_us = 0.0
    acquire = []
    for point in range(SWEEP_POINTS):
        model = StartupSmall(divider_phase_ns=point * 1.0, tank_phase=0.37 * point, strobe_ps=3.0)
        closed = await cold_start(dut, model)
        assert closed.states[-1] == LOCKED and int(dut.seq.cal_done.value) == 1, \
            f"divider phase {point} ns ended in {STATE_NAMES[closed.states[-1]]}"
        worst_us = max(worst_us, closed.cold_start_us())
        acquire.append(closed.cycles_in()["ACQUIRE"])
    dut._log.info("divider phase sweep: worst cold start %.2f us, ACQUIRE cycles %s", worst_us, acquire)
    assert worst_us < COLD_START_LIMIT_US


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

@cocotb.test()
@cocotb.parametrize(fref_mhz=[140.0, 110.0])
async def target_outside_every_band_fails(dut, fref_mhz):
    model = StartupSmall(fref_hz=fref_mhz * 1e6)
    closed = await cold_start(dut, model, cycles=2000, until=lambda run: run.states[-1] == FAIL)
    log_run(dut, f"{fref_mhz} MHz", closed)
    assert closed.states[-1] == FAIL and int(dut.seq.fail_code.value) == FAIL_BAND
    assert not any(closed.locked) and LOCKED not in closed.states and TRACK not in closed.states
    assert int(dut.inj_en.value) == 0


@cocotb.test()
@cocotb.parametrize(fine_range_mhz=[8.0, 80.0])
async def gain_out_of_range_fails(dut, fine_range_mhz):
    model = StartupSmall(fine_range_hz=fine_range_mhz * 1e6)
    closed = await cold_start(dut, model, cycles=1000, until=lambda run: run.states[-1] == FAIL)
    log_run(dut, f"fine range {fine_range_mhz} MHz", closed)
    assert closed.states[-1] == FAIL and int(dut.seq.fail_code.value) == FAIL_GAIN
    assert BAND_STATE not in closed.states and not any(closed.locked)


@cocotb.test()
async def acquire_without_decisions_times_out(dut):
    """A detector stuck at late must end ACQUIRE in FAIL after the timeout."""
    model = StartupSmall()
    await start_clock_and_reset(dut)
    closed = Closed(dut, model)
    await write(dut, CONTROL, START)

    # the detector's output is held at 0 from ALIGN on
    class Stuck:
        def __init__(self, inner):
            self.inner = inner
            self.fref_hz = inner.fref_hz

        def logic_cycle(self, *codes):
            early, count = self.inner.logic_cycle(*codes)
            return (early if ALIGN not in closed.states else False), count

    closed.model = Stuck(model)
    await closed.run(3000, lambda run: run.states[-1] == FAIL)
    spent = closed.cycles_in()
    dut._log.info("stuck detector: %s", spent)
    assert closed.states[-1] == FAIL and int(dut.seq.fail_code.value) == FAIL_TIMEOUT
    assert 1024 <= spent["ACQUIRE"] <= 1026


# ------------------------------------------------------------------------------
# Strobe calibration
# ------------------------------------------------------------------------------

@cocotb.test()
@cocotb.parametrize(case=[(0.19, 0.74, 4.0), (0.19, 2.0, -12.0), (0.45, 0.74, -4.0), (0.45, 2.0, 12.0)])
async def l17_calibration_measures_its_gain(dut, case):
    beta, step_ps, strobe_ps = case
    model = StartupSmall(beta=beta, trim_step_ps=step_ps, strobe_ps=strobe_ps)
    closed = await cold_start(dut, model)
    log_run(dut, f"beta {beta}, step {step_ps} ps, offset {strobe_ps} ps", closed)
    assert closed.states[-1] == LOCKED and int(dut.seq.cal_done.value) == 1
    shift = await shift_lsb(dut)
    trim = int(dut.strobe_trim.value)
    left_ps = model.offset_ps(trim)
    moves = sum(1 for a, b in zip(closed.trims, closed.trims[1:]) if a != b)
    dut._log.info("shift %.3f LSB, trim %d, offset left %.2f ps, trim moves %d", shift, trim, left_ps, moves)
    assert abs(shift) < 0.5
    # half an LSB of shift is 0.5 x 0.79 ps / beta of offset, plus a trim step
    assert abs(left_ps) < 0.5 * 0.79 / beta + step_ps

    # L10: TRACK slews the shift of the uncalibrated strobe at the fast gain first, so
    # 32 cycles in it has covered all but 1.5 LSB of it, or at least 6 LSB; 1/32 LSB a
    # cycle would have covered 1 LSB
    acquired = await read(dut, ACQUIRE_CODE) / ONE
    track, locked = closed.first(TRACK), closed.first(LOCKED)
    settled = sum(closed.codes[locked - 16:locked]) / 16 - acquired
    moved = sum(closed.codes[track + 34:track + 42]) / 8 - acquired
    dut._log.info("TRACK: shift before calibration %.2f LSB, %.2f LSB of it after 32 cycles",
                  settled, moved)
    assert moved * settled >= 0 or abs(settled) < 1.5
    assert abs(moved) >= min(abs(settled) - 1.5, 6.0)


@cocotb.test()
async def calibration_beyond_the_trim_fails(dut):
    model = StartupSmall(trim_step_ps=0.74, strobe_ps=30.0)
    closed = await cold_start(dut, model)
    log_run(dut, "offset 30 ps, step 0.74 ps", closed)
    assert closed.states[-1] == FAIL and int(dut.seq.fail_code.value) == FAIL_CAL
    assert int(dut.strobe_trim.value) in (0, 15)


@cocotb.test()
async def drift_after_lock_leaves_the_trim(dut):
    """A free-running drift after calibration is followed by the FTL, never by the trim."""
    drift_start = 30e-6
    model = StartupSmall(strobe_ps=3.0, drift_start_s=drift_start, drift_rate_hz_s=1e11)
    closed = await cold_start(dut, model)
    calibrated_at = len(closed.states)
    assert closed.states[-1] == LOCKED and model.time < drift_start, "calibration ran into the drift"
    trim = int(dut.strobe_trim.value)
    shift = await shift_lsb(dut)
    ideal_before = model.ideal_fine(int(dut.band.value), int(dut.gain.value))

    await closed.run(2500)
    ideal_after = model.ideal_fine(int(dut.band.value), int(dut.gain.value))
    mean_code = sum(closed.codes[-256:]) / 256
    dut._log.info("drift: ideal code %.2f to %.2f, mean code %.2f, trim %d", ideal_before, ideal_after,
                  mean_code, int(dut.strobe_trim.value))
    assert abs(ideal_after - ideal_before) > 4, "the drift did not move the ideal code"
    assert set(closed.trims[calibrated_at:]) == {trim}
    assert all(value == LOCKED for value in closed.states[calibrated_at:])
    assert await shift_lsb(dut) == shift
    assert abs(mean_code - ideal_after) < 2.5


@cocotb.test()
async def l16_track_by_register_stays_disarmed(dut):
    model = StartupSmall(strobe_ps=6.0, beta=0.45)
    band = model.bracketing_band(8, 32)
    ideal = model.ideal_fine(band, 8)
    await start_clock_and_reset(dut)
    await write(dut, BAND, band)
    await write(dut, FINE, fixed(round(ideal) + 3))
    await write(dut, SHIFT, shift_word(5, 2, 32))
    closed = Closed(dut, model)
    await write(dut, CONTROL, START | START_TRACK)
    assert await closed.run(600, lambda run: run.locked[-1] == 1), "no lock from the preset"
    locked_at = len(closed.states)
    await closed.run(200)
    dut._log.info("TRACK by register: lock after %d cycles, trim %s, armed %d", locked_at,
                  sorted(set(closed.trims)), int(dut.seq.cal_armed.value))
    assert set(closed.trims) == {8}
    assert all(closed.locked[locked_at:])
    assert int(dut.seq.cal_armed.value) == 0 and int(dut.seq.cal_done.value) == 0
    assert await read(dut, ACQUIRE_CODE) == fixed(round(ideal) + 3)


# ------------------------------------------------------------------------------
# Gain, band and loss of lock
# ------------------------------------------------------------------------------

@cocotb.test()
@cocotb.parametrize(fine_range_mhz=[19.0, 25.0, 31.0])
async def finding2_l9_gain_sets_the_range_before_band(dut, fine_range_mhz):
    """GAIN reads the range at band 32, where the range is smaller than at the band in
    use, and aims at its target scaled by the band-32 frequency over 32 fREF."""
    model = StartupSmall(fine_range_hz=fine_range_mhz * 1e6, range_exponent=1.0, strobe_ps=3.0)
    closed = await cold_start(dut, model)
    band, gain = int(dut.band.value), int(dut.gain.value)
    in_use = model.fine_range(gain, band) / 1e6
    ideal = model.ideal_fine(band, gain)
    dut._log.info("fine range %.1f MHz at gain 8: gain %d, band %d, range in use %.2f MHz, ideal %.2f",
                  fine_range_mhz, gain, band, in_use, ideal)
    assert closed.states[-1] == LOCKED
    assert 23.0 <= in_use <= 28.0, f"range in use {in_use:.2f} MHz"
    assert 2 <= ideal <= 61


@cocotb.test()
async def loss_of_lock_restarts_at_gain(dut):
    """A tank that jumps beyond the fine range puts the code on a rail; with auto-restart
    the sequence returns to GAIN, finds a new band and calibrates again."""
    model = StartupSmall(strobe_ps=3.0)
    closed = await cold_start(dut, model, control=START | AUTO_RESTART)
    assert closed.states[-1] == LOCKED
    band_before = int(dut.band.value)
    model.c_fixed_f *= 1.01
    closed.states.clear()
    await closed.run(4000, lambda run: GAIN_STATE in run.states and run.states[-1] == LOCKED
                     and int(dut.seq.cal_done.value) == 1)
    order = [value for n, value in enumerate(closed.states) if n == 0 or closed.states[n - 1] != value]
    dut._log.info("after the jump: %s, band %d to %d", [STATE_NAMES[value] for value in order],
                  band_before, int(dut.band.value))
    assert order[:2] == [LOCKED, GAIN_STATE] and order[-1] == LOCKED
    assert await read(dut, STATUS) & 0x100, "lost-lock flag not set"
    assert int(dut.band.value) != band_before and int(dut.seq.cal_done.value) == 1

