# hodpulse control logic

## 1. Design

The control logic runs on clk_logic (62.5 MHz, the reference divided by 2). It holds the register block, the start-up sequencer with its frequency counter and the three calibrations (fine gain, band, strobe offset), the frequency-tracking loop (FTL) and the lock detector. The FTL integrates the bang-bang decision early with fractional bits, a first-order sigma-delta modulator turns the integrator into a fine code from 0 to 64, and a registered decoder drives the 64-unit thermometer fine[63:0]. Every flop is reset asynchronously by rst_n (active low), whose release passes through a two-flop synchroniser. The RTL is synthesisable SystemVerilog with one module a file.

The modules are listed below.

| module | function |
|---|---|
| hodpulse_logic | top level, with ACQUIRE's proportional kick |
| hodpulse_regs | register block on the parallel bus |
| hodpulse_sync | two-flop synchroniser of early and phase[8:0] |
| hodpulse_phase_decode | Johnson and divide-by-2 bits to a count 0 to 31 |
| hodpulse_count | frequency count from the phase code |
| hodpulse_divide | serial restoring divider, one quotient bit a cycle |
| hodpulse_seq | sequencer, GAIN and BAND rules, strobe calibration |
| hodpulse_ftl | fractional integrator, 6 integer and 10 fraction bits |
| hodpulse_sdm | first-order sigma-delta modulator of the fraction |
| hodpulse_thermo | registered thermometer decoder of fine[63:0] |
| hodpulse_lock | lock count, phase slip and rail detection |

Yosys synthesis (make rtl-synth) gives 7126 generic cells. The GAIN, BAND and calibration arithmetic takes most of them, although it runs a few times a start: one shared 17 by 17 bit multiplier and the divider.

## 2. Ports

The ports of hodpulse_logic are given in the table below. Every output is 0 or 1 after reset. The outputs to the analog blocks come from flops and change only on the rising edge of clk. The parameter TRIM_BITS (4) sets the width of strobe_trim, so that the trim's decoder in bbpd can grow without a change of the sequencer.

| port | direction | width | function |
|---|---|---|---|
| clk | in | 1 | clk_logic, 62.5 MHz |
| rst_n | in | 1 | asynchronous reset, active low |
| early | in | 1 | 1 when div32r rose before the strobe (oscillator fast) |
| phase | in | 9 | Johnson bits of div16 (phase[7:0]) and d2 (phase[8]) |
| reg_write | in | 1 | write strobe, taken at the rising edge |
| reg_addr | in | 5 | register address |
| reg_wdata | in | 16 | write data |
| reg_rdata | out | 16 | read data, combinational from reg_addr |
| band | out | 6 | band code |
| fine | out | 64 | thermometer, fine[k] = 1 for k below the fine code |
| gain | out | 4 | fine pair tail trim |
| strobe_trim | out | TRIM_BITS | strobe delay trim |
| width | out | 2 | injection pulse width trim |
| inj_en | out | 1 | injection enable, in TRACK and LOCKED |
| div_rst | out | 1 | divider reset, in IDLE, FAIL and the first two cycles of ALIGN |
| locked | out | 1 | lock asserted, in LOCKED |

## 3. Registers

The register map is shown below. Write-only bits read as 0, and writes to read-only addresses are ignored. BAND, GAIN and TRIM are written as presets and read back the codes in use, which follow the presets in IDLE and are set by the sequencer after a start. Fields named as counts are in logic cycles.

| address | name | bits | access | reset | function |
|---|---|---|---|---|---|
| 0x00 | CONTROL | 0 | W | 0 | start (one-cycle pulse) |
| | | 1 | RW | 0 | start in TRACK from the presets |
| | | 2 | RW | 0 | auto-restart after loss of lock |
| | | 3 | W | 0 | abort, returns to IDLE from any state |
| | | 4 | RW | 0 | strobe calibration off |
| 0x01 | BAND | 5:0 | RW | 32 | band preset, reads the band in use |
| 0x02 | FINE | 15:10 | RW | 32 | fine preset, integer part |
| | | 9:0 | RW | 0 | fine preset, fraction in units of 2^-10 LSB |
| 0x03 | GAIN | 3:0 | RW | 8 | gain preset, reads the gain in use |
| 0x04 | TRIM | 3:0 | RW | 8 | strobe_trim preset, reads the trim in use |
| 0x05 | WIDTH | 1:0 | RW | 0 | injection pulse width code; 0 is the narrowest pulse, at which the injection bandwidth is met, and each higher code widens the pulse and lowers the bandwidth |
| 0x06 | LOCK_COUNT | 9:0 | RW | 64 | cycles in the window before lock, 0 acts as 1 |
| 0x07 | WINDOW | 5:0 | RW | 2 | lock window in LSB |
| 0x08 | SHIFT | 3:0 | RW | 5 | FTL integral gain 2^-SHIFT LSB a cycle in TRACK and LOCKED, values above 10 act as 10 |
| | | 7:4 | RW | 2 | fast gain at the start of TRACK and of each calibration move |
| | | 15:8 | RW | 32 | cycles of the fast gain at the start of TRACK |
| 0x09 | SETTLE | 7:0 | RW | 64 | SETTLE count |
| | | 11:8 | RW | 4 | settle count after each code change in GAIN and BAND |
| 0x0A | GAIN_COUNT | 7:0 | RW | 96 | GAIN's count at each end of the fine array (M) |
| | | 15:8 | RW | 39 | target fine range in counts over M at 32 × fREF (25.4 MHz) |
| 0x0B | GAIN_RULE | 4:0 | RW | 9 | tail units of the fine pair's reference beside the gain code, as GAIN models the fine range growing with (units + gain) |
| | | 13:8 | RW | 11 | fine code of the band search |
| 0x0C | BAND_COUNT | 7:0 | RW | 32 | count for each band bit |
| | | 15:8 | RW | 64 | final count at the chosen band |
| 0x0D | ACQUIRE | 3:0 | RW | 4 | ACQUIRE's kick in LSB |
| | | 7:4 | RW | 2 | ACQUIRE's integral gain 2^-n LSB a cycle |
| | | 13:8 | RW | 16 | turns of early that end ACQUIRE's pull |
| 0x0E | CALIBRATE | 3:0 | RW | 4 | first trim move in codes |
| | | 7:4 | RW | 6 | trim moves before calibration fails |
| | | 15:8 | RW | 64 | cycles at TRACK's gain before each reading |
| 0x0F | TIMEOUT | 11:0 | RW | 1024 | cycles after which ACQUIRE, TRACK or a calibration move fails, 0 disables |
| 0x10 | STATUS | 3:0 | R | 0 | state (section 6) |
| | | 4 | R | 0 | locked |
| | | 7:5 | R | 0 | failure code (section 6) |
| | | 8 | R | 0 | lock lost since the last start |
| | | 9 | R | 0 | calibration armed |
| | | 10 | R | 0 | calibration done |
| 0x11 | CODE | 6:0 | R | 32 | fine code now on fine[63:0], 0 to 64 |
| 0x12 | INTEGRATOR | 15:0 | R | 0x8000 | FTL integrator, same format as FINE |
| 0x13 | PHASE | 4:0 | R | | decoded divider count |
| | | 5 | R | | divider code is a valid Johnson pattern |
| 0x14 | COUNT | 15:0 | R | 0 | last frequency count, signed, tank cycles over 32 × fREF in the window |
| 0x15 | ACQ_CODE | 15:0 | R | 0x8000 | code taken by ACQUIRE, or the FINE preset after a start in TRACK |
| 0x16 | CAL_SHIFT | 15:0 | R | 0 | last calibration reading, signed, in units of 2^-10 LSB |

## 4. Fine path

In TRACK and LOCKED the integrator moves by +2^-n LSB in every cycle in which the synchronised early is 1 and by -2^-n LSB when it is 0, with n the fast gain for the first cycles of TRACK and SHIFT after them. A higher code adds capacitance and lowers the frequency, so early = 1 raises the code. The integrator saturates at 0 and at 63 + (1 - 2^-10). The modulator adds the carry of its 10-bit accumulator to the integer part, which gives codes from 0 to 64, and its mean over 1024 cycles equals the integrator within 2^-10. In ACQUIRE the integral gain is ACQUIRE's, and a kick of ±4 LSB is added after the modulator on the same early, which makes a bang-bang PLL with a proportional path.

The integrator, the modulator and the decoder register on the same edge. The latency from the input early to a new fine code is therefore two logic cycles: early is taken by the first synchroniser flop at edge k, and fine[63:0] reflects it after edge k+2. The loop gains assume exactly these two cycles.

Outside ACQUIRE, TRACK and LOCKED the integrator holds a code that the sequencer loads (the FINE preset in IDLE) and the modulator is cleared. In FAIL the integrator holds its value.

## 5. Frequency count and lock detection

The divider count is decoded from the synchronised phase[8:0]. A Johnson state s fills ones from bit 0 for s = 0 to 8 and then clears them from bit 0, and the count is 2s + 1 when d2 is 0 and 2s when d2 is 1. Any other pattern of phase[7:0] is invalid. The count advances once a tank cycle and wraps every 32, and a logic cycle holds 64 tank cycles at 32 × fREF, so the wrapped difference between two samples is the tank's excess over 32 × fREF in that cycle (±16, far beyond the band span). The counter sums these differences over a window of M cycles, which gives the frequency error with a resolution of fREF / 2M. An invalid sample is skipped, and the next difference spans two cycles.

The lock detector takes its reference fine code and reference divider count four cycles after TRACK is entered. The wait lets div16 leave reset on a reference edge and lets its new count pass the synchroniser. From then on the rules below apply.

- Lock is asserted exactly LOCK_COUNT cycles after the reference is taken, provided that the integer fine code stayed within ±WINDOW of the reference code in each of those cycles. A code outside the window restarts the count and becomes the new reference code.
- A slip is declared when the decoded count differs from the reference count by more than one (modulo 32) in four consecutive cycles. A one-count flicker at a sampling edge is therefore ignored.
- A rail is declared when the integer fine code has been 0 or 63 for 256 consecutive cycles.

Lock can be asserted with the code on a rail, in which case the rail rule clears it 256 cycles later. A slip or a rail in TRACK or LOCKED is a loss of lock. It clears locked and sets the lock-lost flag. With auto-restart set the sequencer returns to GAIN, and otherwise it goes to FAIL.

The FTL follows a drift of the free-running frequency only within the fine range of the band chosen at start. A larger drift reaches a rail, which is a loss of lock. With the codes of a start at 27 °C, the chosen band's fine range does not reach 32 × fREF at 125 °C, so a die that warms that far after start loses lock. Set auto-restart (CONTROL bit 2) wherever the temperature can move after start, so that the logic runs a new start instead of staying in FAIL.

Note that with the defaults (64 cycles, ±2 LSB, 2^-5 LSB a cycle) the integer code can move at most 2 LSB within one count, so a code still slewing at full rate passes the window check. Lock then rests on the slip check.

## 6. Sequencer

A start runs the states below in order. A start with start-in-TRACK set goes from IDLE straight to TRACK with the presets. It does not place div32r on the strobe, so it holds lock only where a testbench sets div16's phase. Firmware uses a normal start. A start in TRACK loads the FINE preset as the ACQUIRE code and leaves calibration disarmed, so a preset code far from the free-running lock code is never read as a strobe offset.

| code | state | inj_en | div_rst | fine | exit |
|---|---|---|---|---|---|
| 0 | IDLE | 0 | 1 | FINE preset | start |
| 1 | SETTLE | 0 | 0 | 32 | 64 cycles, at band 32 |
| 2 | GAIN | 0 | 0 | 0, then 63 | two passes |
| 3 | BAND | 0 | 0 | band search code (11) | six bits and a final count |
| 4 | ALIGN | 0 | 1, then 0 | starting code | 4 cycles |
| 5 | ACQUIRE | 0 | 0 | FTL with kick | 16 turns of early, a 64-cycle mean and one load cycle |
| 6 | TRACK | 1 | 0 | FTL | lock, or loss of lock |
| 7 | LOCKED | 1 | 0 | FTL | loss of lock |
| 8 | FAIL | 0 | 1 | held | abort or reset |

GAIN counts the tank at band 32 over M = 96 cycles at fine 0 and at fine 63, after a 4-cycle settle each. The difference of the two counts is the fine range R, and their sum S gives the band-32 frequency as (128 M + S) / 128 M of 32 × fREF. The fine range grows as the fine pair's tail current, OFFSET + gain units, and in proportion to the tank frequency, so the new code is the one that brings R to the target scaled by that frequency ratio: (OFFSET + gain_new) = (OFFSET + gain) × T × (128 M + S) / (128 M R), rounded. The second pass repeats the count at the new code and computes the code again. It fails with the gain code when R is not positive, when the code leaves 0 to 15, or when the second pass moves it by more than one code.

BAND runs at the new gain. It sets each bit of band[5:0] from the top, counts 32 cycles after a 4-cycle settle, and keeps the bit when the tank is still at or above 32 × fREF, so it ends on the highest band that does not fall below the target. The search runs at fine 11 rather than 32, because the target then lies 0 to 1 band step below that band's frequency, which a code from 11 to 53 reaches when the fine range is 1.5 band steps. A final 64-cycle count E at the chosen band sets the starting code, 11 + E × 63 M / (64 R), rounded, and a starting code outside 0 to 63 means that no band brackets the target and fails with the band code.

ALIGN holds div16 in reset for two cycles and releases it on a reference edge, and ACQUIRE then pulls div32r onto the strobe. ACQUIRE runs the bang-bang PLL without injection from the starting code until early has turned 16 times, takes the mean of the integrator over 64 cycles and loads it as the ACQUIRE code. This sets the divider phase and polarity before the first pulse. TRACK turns injection on and starts from the ACQUIRE code at the fast gain (1/4 LSB a cycle for 32 cycles), then tracks at SHIFT (1/32 LSB a cycle) until lock.

Strobe calibration runs once, on entry to LOCKED, after a real ACQUIRE. An offset between the strobe and the pulse's null moves the tracked code away from the ACQUIRE code, the free-running lock code, by a shift that grows with β. Each reading waits at the fast gain until early has turned four times and at least the fast cycles of SHIFT, waits CALIBRATE's settle count at SHIFT, and takes the mean integrator over 64 cycles less the ACQUIRE code. A shift under half an LSB ends calibration. Otherwise the first move steps the trim by 4 codes away from the nearer rail, and every later move sets the trim on the secant through the last two readings, so the gain of trim against shift is measured in place at whatever β and trim step the corner gives. Calibration fails when the trim wanted lies beyond a rail that it has already reached, when two readings do not differ, or after 6 moves. strobe_trim then stays frozen until the next ACQUIRE, so a later drift of the free-running frequency is followed by the FTL and never read as a strobe offset.

The failure codes are listed below.

| code | failure |
|---|---|
| 0 | none |
| 1 | band: no band brackets the target |
| 2 | gain: fine range not positive, gain code outside 0 to 15, or the check moved it by more than one |
| 3 | calibration: the trim cannot reach the shift, or no reading changed |
| 4 | timeout in ACQUIRE, TRACK or a calibration move |
| 5 | loss of lock by a slip, without auto-restart |
| 6 | loss of lock by a rail, without auto-restart |

## 7. Verification

The make targets are defined in rtl.mk at the repository root, and each exits non-zero on a failure.

| target | what it runs |
|---|---|
| rtl-lint | Verilator lint with -Wall |
| rtl-synth | Yosys read_slang and synth, fails on any latch, prints the cell count |
| logic-test | cocotb on Icarus: unit checks, the FTL closed around model/phase_small.py, the sequence closed around model/startup_small.py |
| reset-test | Icarus, fails on any unknown output bit after reset |
| cosim-vvp | compiles bench/cosim/hodpulse_cosim.sv with COSIM_DEFINES into COSIM_DIR |
| cosim-start-test | Icarus, the wrapper's start-up writes in both modes with presets away from the defaults |
| cosim-test | bench/cosim/cosim_test.cir in ngspice at COSIM_CORNER |

The FTL case runs the logic against a phase model with a fine gain of 0.4 MHz/LSB, an ideal code of 30.37 and a start at 25.0, for 3000 logic cycles. Its results, from the logic simulation in Icarus with the model, are given below. The wander is the rms phase of the model over the last 1500 logic cycles, which is deterministic and is not random jitter.

| β | lock cycle | phase wander (ps rms) | mean fine code | ideal code |
|---|---|---|---|---|
| 0.19 | 68 | 0.345 | 30.361 | 30.370 |
| 0.32 | 68 | 0.305 | 30.303 | 30.370 |
| 0.45 | 68 | 0.253 | 30.250 | 30.370 |

A second FTL case cannot lock because the oscillator needs code 70, beyond the array. Without auto-restart the logic reaches FAIL with the rail code 420 cycles after TRACK begins, and with auto-restart it returns to GAIN instead.

The sequence cases (tests/logic/test_sequence.py) close the logic around the start-up model of model/startup_small.py: bands from 3.64 to 4.38 GHz on a 1 nH coil, a fine range of 25 MHz at gain 8 that moves the band by 1.3 ranges, the divider with its reset and release, the strobe with its trim, injection with β 0.32 and its null, and a free-running drift. The model is the unit tests' own, not the phase-domain model fitted to the benches, so its times are those of the logic against an ideal tank. The cycles spent in each state by the 125 MHz cold start are given below.

| state | cycles | time at 125 MHz |
|---|---|---|
| SETTLE | 64 | 1.02 us |
| GAIN | 434 | 6.94 us |
| BAND | 310 | 4.96 us |
| ALIGN | 4 | 0.06 us |
| ACQUIRE | 219 | 3.50 us |
| TRACK | 79 | 1.26 us |
| cold start, to LOCKED | 1110 | 17.8 us |
| calibration in LOCKED | 506 | 8.10 us |

The cases and their outcomes in that run are listed below.

| case | outcome |
|---|---|
| cold start at 121.9, 125 and 128.1 MHz | LOCKED and calibrated, 17.3 to 18.4 us |
| target swept across one band step (9 points) | every start code within 1.5 LSB of the ideal code, worst cold start 18.6 us |
| divider's starting phase swept over 8 ns (8 points) | LOCKED, worst cold start 18.7 us, ACQUIRE 197 to 276 cycles |
| target above and below every band | FAIL with the band code, never TRACK or lock |
| fine range of 8 and 80 MHz at gain 8 | FAIL with the gain code in GAIN |
| early stuck at 0 from ALIGN on | FAIL with the timeout code after 1024 cycles of ACQUIRE |
| calibration at β 0.19 and 0.45 with trim steps of 0.74 and 2 ps, at one strobe offset each | shift under 0.5 LSB after 1 or 2 moves, offset left at most 1.04 ps. Calibration can end in FAIL where one trim code moves the tracked code by more than 1 LSB. |
| strobe offset of 30 ps against a 0.74 ps trim | FAIL with the calibration code, the trim at a rail |
| drift of 1e11 Hz/s after calibration (ideal code 9.7 to 18.8) | trim and shift reading unchanged, LOCKED throughout, the code follows within 1 LSB |
| start in TRACK by register, 200 cycles after lock | trim unchanged, lock held, calibration disarmed |
| fine range of 19, 25 and 31 MHz at gain 8, range growing with frequency | gain 13, 8 and 5, range at the band in use 24.6 to 26.1 MHz |
| tank moved beyond the fine range after lock, auto-restart set | rail, GAIN, a new band, LOCKED and calibrated again |

The cold start of 17.3 to 18.7 us is over the plan's 15.6 us but within the specification's 20 us. ACQUIRE takes the most beyond its plan (2.5 us): the bang-bang loop's limit cycle turns early every 8 cycles, because early reaches the tank three to four cycles after the decision, so 16 turns take about 130 cycles before the mean.

## 8. Co-simulation

bench/cosim/hodpulse_cosim.sv wraps hodpulse_logic for the d_cosim model of ngspice with Icarus (simulation="ivlng"). After rst_n rises it writes the presets and then CONTROL with start and start-in-TRACK. The presets are set at compile time by the macros below, for example `make -f rtl.mk cosim-vvp COSIM_DIR=build/run/loop COSIM_DEFINES="-DLOCK_COUNT=16 -DPRESET_FINE=30"`.

| macro | default | register |
|---|---|---|
| PRESET_BAND | 32 | BAND |
| PRESET_FINE | 32 | FINE, integer part |
| PRESET_FRAC | 0 | FINE, fraction in units of 2^-10 |
| PRESET_GAIN | 8 | GAIN |
| PRESET_TRIM | 8 | TRIM |
| PRESET_WIDTH | 0 | WIDTH |
| LOCK_COUNT | 64 | LOCK_COUNT |
| FTL_SHIFT | 5 | SHIFT, TRACK's gain |
| FAST_SHIFT | 2 | SHIFT, fast gain |
| FAST_CYCLES | 0 | SHIFT, cycles of the fast gain |
| AUTO_RESTART | 0 | CONTROL bit 2 |
| FTL_SHIFT_LATE | unset | SHIFT, written again so that TRACK's gain changes LATE_CYCLE cycles after TRACK begins |
| FAST_CONFIG | unset | presets become register reset values, only the start is written |

The wrapper's fast cycles default to 0, because the loop bench sets its own fast gain by FTL_SHIFT and FTL_SHIFT_LATE. With those settings, in a comparison of 1500 cycles with a pseudo-random early in both of the loop bench's configurations, the wrapper's outputs were the same, cycle for cycle, as those of the logic before the sequencer's states were built. The first write comes four logic cycles after rst_n rises and the start write seven cycles later, so TRACK begins 14 cycles after rst_n rises. With FAST_CONFIG the presets are passed to the reset-value parameters of hodpulse_logic, the start is written two cycles after rst_n rises, and TRACK begins five cycles after it. This saves 144 ns of a transistor loop run. The node order of the d_cosim instance is given in the wrapper. Icarus passes each port as one 32-bit word, so the outputs are split into four ports of 32 bits or fewer that keep the order of one flat list. The adc_bridge that feeds the wrapper must have equal thresholds, because an x between them reads as an extra clock edge.
