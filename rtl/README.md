# hodpulse control logic

## 1. Design

The control logic runs on clk_logic (62.5 MHz, the reference divided by 2) and holds the register block, the start-up sequencer, the frequency-tracking loop (FTL) and the lock detector. The FTL integrates the bang-bang decision early with fractional bits, a first-order sigma-delta modulator turns the integrator into a fine code from 0 to 64, and a registered decoder drives the 64-unit thermometer fine[63:0]. Every flop is reset asynchronously by rst_n (active low), whose release passes through a two-flop synchroniser. The RTL is synthesisable SystemVerilog with one module a file.

The modules are listed below.

| module | function |
|---|---|
| hodpulse_logic | top level |
| hodpulse_regs | register block on the parallel bus |
| hodpulse_sync | two-flop synchroniser of early and phase[8:0] |
| hodpulse_phase_decode | Johnson and divide-by-2 bits to a count 0 to 31 |
| hodpulse_ftl | fractional integrator, 6 integer and 10 fraction bits |
| hodpulse_sdm | first-order sigma-delta modulator of the fraction |
| hodpulse_thermo | registered thermometer decoder of fine[63:0] |
| hodpulse_lock | lock count, phase slip and rail detection |
| hodpulse_seq | sequencer |

## 2. Ports

The ports of hodpulse_logic are given in the table below. Every output is 0 or 1 after reset. The outputs to the analog blocks come from flops and change only on the rising edge of clk.

| port | direction | width | function |
|---|---|---|---|
| clk | in | 1 | clk_logic, 62.5 MHz |
| rst_n | in | 1 | asynchronous reset, active low |
| early | in | 1 | 1 when div32r rose before the strobe (oscillator fast) |
| phase | in | 9 | Johnson bits of div16 (phase[7:0]) and d2 (phase[8]) |
| reg_write | in | 1 | write strobe, taken at the rising edge |
| reg_addr | in | 4 | register address |
| reg_wdata | in | 16 | write data |
| reg_rdata | out | 16 | read data, combinational from reg_addr |
| band | out | 6 | band code |
| fine | out | 64 | thermometer, fine[k] = 1 for k below the fine code |
| gain | out | 4 | fine pair tail trim |
| strobe_trim | out | 4 | strobe delay trim |
| width | out | 2 | injection pulse width trim |
| inj_en | out | 1 | injection enable |
| div_rst | out | 1 | divider reset, asserted outside TRACK and LOCKED |
| locked | out | 1 | lock asserted |

## 3. Registers

The register map is shown below. Write-only bits read as 0, and writes to read-only addresses are ignored.

| address | name | bits | access | reset | function |
|---|---|---|---|---|---|
| 0x0 | CONTROL | 0 | W | 0 | start (one-cycle pulse) |
| | | 1 | RW | 0 | start in TRACK |
| | | 2 | RW | 0 | auto-restart after loss of lock |
| | | 3 | W | 0 | abort, returns to IDLE from any state |
| 0x1 | BAND | 5:0 | RW | 32 | band preset |
| 0x2 | FINE | 15:10 | RW | 32 | fine preset, integer part |
| | | 9:0 | RW | 0 | fine preset, fraction in units of 2^-10 LSB |
| 0x3 | GAIN | 3:0 | RW | 8 | gain code |
| 0x4 | TRIM | 3:0 | RW | 8 | strobe_trim code |
| 0x5 | WIDTH | 1:0 | RW | 2 | width code |
| 0x6 | LOCK_COUNT | 9:0 | RW | 64 | cycles in the window before lock, 0 acts as 1 |
| 0x7 | WINDOW | 5:0 | RW | 2 | lock window in LSB |
| 0x8 | SHIFT | 3:0 | RW | 5 | FTL integral gain 2^-SHIFT LSB a cycle, values above 10 act as 10 |
| 0xC | STATUS | 2:0 | R | 0 | state (section 6) |
| | | 3 | R | 0 | locked |
| | | 5:4 | R | 0 | failure code (section 6) |
| | | 6 | R | 0 | lock lost since the last start |
| 0xD | CODE | 6:0 | R | 32 | fine code now on fine[63:0], 0 to 64 |
| 0xE | INTEGRATOR | 15:0 | R | 0x8000 | FTL integrator, same format as FINE |
| 0xF | PHASE | 4:0 | R | | decoded divider count |
| | | 5 | R | | divider code is a valid Johnson pattern |

## 4. Fine path

In TRACK and LOCKED the integrator moves by +2^-SHIFT LSB in every cycle in which the synchronised early is 1 and by -2^-SHIFT LSB when it is 0. A higher code adds capacitance and lowers the frequency, so early = 1 raises the code. The integrator saturates at 0 and at 63 + (1 - 2^-10). The modulator adds the carry of its 10-bit accumulator to the integer part, which gives codes from 0 to 64, and its mean over 1024 cycles equals the integrator within 2^-10.

The integrator, the modulator and the decoder register on the same edge. The latency from the input early to a new fine code is therefore two logic cycles: early is taken by the first synchroniser flop at edge k, and fine[63:0] reflects it after edge k+2. The loop gains assume exactly these two cycles.

Outside TRACK and LOCKED the integrator follows the FINE preset and the modulator is cleared, so the code is the preset integer. In FAIL the integrator holds its value.

## 5. Lock detection

The divider count is decoded from the synchronised phase[8:0]. A Johnson state s fills ones from bit 0 for s = 0 to 8 and then clears them from bit 0, and the count is 2s + 1 when d2 is 0 and 2s when d2 is 1. Any other pattern of phase[7:0] is invalid and is counted as a phase that differs.

The reference fine code and the reference divider count are taken four cycles after TRACK is entered. The wait lets div16 leave reset on a reference edge and lets its new count pass the synchroniser. From then on the rules below apply.

- Lock is asserted exactly LOCK_COUNT cycles after the reference is taken, provided that the integer fine code stayed within ±WINDOW of the reference code in each of those cycles. A code outside the window restarts the count and becomes the new reference code.
- A slip is declared when the decoded count differs from the reference count by more than one (modulo 32) in four consecutive cycles. A one-count flicker at a sampling edge is therefore ignored.
- A rail is declared when the integer fine code has been 0 or 63 for 256 consecutive cycles.

Lock can be asserted with the code on a rail, in which case the rail rule clears it 256 cycles later. A slip or a rail in TRACK or LOCKED is a loss of lock. It clears locked and sets the lock-lost flag. With auto-restart set the sequencer restarts, and otherwise it goes to FAIL.

Note that with the defaults (64 cycles, ±2 LSB, 2^-5 LSB a cycle) the integer code can move at most 2 LSB within one count, so a code still slewing at full rate passes the window check. Lock then rests on the slip check.

## 6. Sequencer

This first cut starts directly in TRACK from the preset codes. The states that come before TRACK (SETTLE, GAIN, BAND, ALIGN, ACQUIRE) and the strobe calibration are not built, and a start without start-in-TRACK goes to FAIL with its own failure code. The states are given in the table below.

| code | state | inj_en | div_rst | fine | exit |
|---|---|---|---|---|---|
| 0 | IDLE | 0 | 1 | preset | start |
| 1 | RESTART | 0 | 1 | preset | after 4 cycles, as a start |
| 2 | TRACK | 1 | 0 | FTL | lock to LOCKED, loss to RESTART or FAIL |
| 3 | LOCKED | 1 | 0 | FTL | loss to RESTART or FAIL |
| 7 | FAIL | 0 | 1 | held | abort or reset |

The failure codes are listed below.

| code | failure |
|---|---|
| 0 | none |
| 1 | started without start-in-TRACK, the states before TRACK are not built |
| 2 | loss of lock by a slip |
| 3 | loss of lock by a rail |

## 7. Verification

The make targets are defined in rtl.mk at the repository root, and each exits non-zero on a failure.

| target | what it runs |
|---|---|
| rtl-lint | Verilator lint with -Wall |
| rtl-synth | Yosys read_slang and synth, fails on any latch, prints the cell count |
| logic-test | cocotb on Icarus, unit checks and the closed loop around model/phase_small.py |
| reset-test | Icarus, fails on any unknown output bit after reset |
| cosim-vvp | compiles bench/cosim/hodpulse_cosim.sv with COSIM_DEFINES into COSIM_DIR |
| cosim-start-test | Icarus, the wrapper's start-up writes in both modes with presets away from the defaults |
| cosim-test | bench/cosim/cosim_test.cir in ngspice at COSIM_CORNER |

The closed-loop case runs the logic against a phase model with a fine gain of 0.4 MHz/LSB, an ideal code of 30.37 and a start at 25.0, for 3000 logic cycles. Its results, from the logic simulation in Icarus with the model, are given below. The wander is the rms phase of the model over the last 1500 logic cycles, which is deterministic and is not random jitter.

| β | lock cycle | phase wander (ps rms) | mean fine code | ideal code |
|---|---|---|---|---|
| 0.19 | 68 | 0.345 | 30.361 | 30.370 |
| 0.32 | 68 | 0.305 | 30.303 | 30.370 |
| 0.45 | 68 | 0.253 | 30.250 | 30.370 |

A second closed-loop case cannot lock because the oscillator needs code 70, beyond the array. Without auto-restart the logic reaches FAIL with the rail code 420 cycles after TRACK begins, and with auto-restart it restarts instead. Lock can be asserted on the rail before that, as section 5 allows.

## 8. Co-simulation

bench/cosim/hodpulse_cosim.sv wraps hodpulse_logic for the d_cosim model of ngspice with Icarus (simulation="ivlng"). After rst_n rises it writes the presets and then CONTROL with start and start-in-TRACK, as firmware would. The presets are set at compile time by the macros below, for example `make -f rtl.mk cosim-vvp COSIM_DIR=build/run/loop COSIM_DEFINES="-DLOCK_COUNT=16 -DPRESET_FINE=30"`.

| macro | default | register |
|---|---|---|
| PRESET_BAND | 32 | BAND |
| PRESET_FINE | 32 | FINE, integer part |
| PRESET_FRAC | 0 | FINE, fraction in units of 2^-10 |
| PRESET_GAIN | 8 | GAIN |
| PRESET_TRIM | 8 | TRIM |
| PRESET_WIDTH | 2 | WIDTH |
| LOCK_COUNT | 64 | LOCK_COUNT |
| FTL_SHIFT | 5 | SHIFT |
| AUTO_RESTART | 0 | CONTROL bit 2 |
| FTL_SHIFT_LATE | unset | SHIFT, written again so that it changes LATE_CYCLE cycles after TRACK begins |
| FAST_CONFIG | unset | presets become register reset values, only the start is written |

The first write comes four logic cycles after rst_n rises and the start write seven cycles later, so TRACK begins 14 cycles after rst_n rises. With FAST_CONFIG the presets are passed to the reset-value parameters of hodpulse_logic (BAND_RESET, FINE_RESET, GAIN_RESET, TRIM_RESET, WIDTH_RESET, LOCK_COUNT_RESET, SHIFT_RESET), the start is written two cycles after rst_n rises, and TRACK begins five cycles after it. This saves 144 ns of a transistor loop run. The node order of the d_cosim instance is given in the wrapper. Icarus passes each port as one 32-bit word, so the outputs are split into four ports of 32 bits or fewer that keep the order of one flat list. The adc_bridge that feeds the wrapper must have equal thresholds, because an x between them reads as an extra clock edge.
