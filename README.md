# hodpulse

hodpulse is a 4.0 GHz injection-locked clock multiplier for the transmitter of a serial-link PHY on SKY130 at 1.8 V. It multiplies a 125 MHz reference (121.9 to 128.1 MHz) by 32. At every reference edge a narrow pulse closes an NMOS switch across the LC tank and pulls the oscillator's phase toward the reference. A bang-bang frequency-tracking loop (FTL) holds the free-running frequency on 32 × fREF, so that the pulse corrects phase and not frequency. Fine tuning uses capacitive degeneration: a second cross-coupled pair carries part of the core's gm, and 64 graded PMOS varactor pairs between its sources reach the tank scaled by (gm/2ωCs)². A 6-bit MIM bank covers process and temperature. The coil is off-chip, modelled as a pi network with Q = 10.

## 1. Block diagram

```
 ref ─50Ω─► ref_rx ──┬──► injector ── native switch ── tankp/tankn
                     ├──► bbpd (strobe replica, trim) ──► early
                     └──► clk_logic = ref/2                     ▲
 coil (pi, Q=10, off-chip) ═ tankp/tankn, centre tap ct         │ div32r
 tank ─MIM─► div2 ─► clk4, d2 ─► div16 (Johnson) ─► div32r ─────┘
                                  └─► phase[8:0] ──► logic ◄── early
 tank ─MIM─► out_buffer ─► outp/outn (50 fF each)   logic ─► band, fine[63:0], trims
 tank ─► dco_core (LVT pair A), fine_pair (LVT pair B, 64 graded varactor pairs), band_bank
 tap_reg ─► ct at 0.64·vdd
 bias ─► tails of dco_core, fine_pair, out_buffer, div2 input stage, tap_reg (ib_tap)
```

Each analog block is a hand-written SPICE subcircuit under spice/, sized from the gm/ID and delay tables that sizing/tables.py makes ngspice generate (sizing/tables/). The top level spice/hodpulse.spice wires them. Its pin ct is the coil's centre tap, which tap_reg holds at 0.64 of vdd, so the tank rests near 1.15 V. The control logic is SystemVerilog under rtl/ (register map in rtl/README.md). The coil fixture is bench/coil.spice.

## 2. Results

The table below gives the figures measured so far at the typical corner (tt, 1.8 V, 27 °C). The block rows come from the cells of the tank at 1.15 V unless they say otherwise. Every circuit figure is from the schematic, in the testbench and development run (under build/dev/) named beside it, and the logic's figures are from the RTL in Icarus around the logic tests' own models; none comes from the phase-domain model (not built yet) or from an extracted layout (none drawn yet). The datasheet (doc/datasheet.rst) has the corners and each block's margin against its budget.

| quantity | figure at tt | run | limit |
|---|---|---|---|
| output span over band and fine codes, at GAIN's code | 3.632 to 4.388 GHz; 3.413 to 4.174 GHz at slow, 3.873 to 4.619 GHz at fast | tune bench, development runs tune10_tt and tune11_CORNER | 3.90 to 4.10 GHz at every corner |
| bands whose fine range meets 3.90 to 4.10 GHz | 19 to 38, least overlap 13.8 MHz, largest band step 12.8 MHz; at slow bands 4 to 19, 11.2 MHz of overlap and a 15.1 MHz step | tune bench, tune10_tt and tune11_slow | overlap 0 MHz or more |
| fine range over the largest band step | 1.94 (1.68 at slow, 2.31 at fast) | tune bench, tune10_tt and tune11_CORNER | 1.5 or more |
| fine step over all 64 codes, at GAIN's code (8) and band 28 | 398.0 to 415.2 kHz, 3.2 % about the mean; 426.3 kHz at most over the three corners | fine bench, fine16_tt and fine17_CORNER | at most 500 kHz, monotonic |
| band 32 at fine 0 and fine 63, gain 8 | 3.9687 and 3.9433 GHz | tune bench, tune8_tt (tank started from an .ic) | |
| DCO amplitude at band 32, fine 32, gain 8 | 0.754 V differential peak | bench/dco.cir on the reworked band bank (band bank note) | 0.5 to 1.1 V (plan) |
| start-up margin at band 32 | 2.73 (2.03 at slow) | bench/dco_margin.cir on the reworked band bank (band bank note) | 2 at slow (plan) |
| centre tap ct | 1.156 V against 1.152 V, pass device 0.426 V over saturation, before the band bank's rework | bench/tap_reg.py, core/final/tap_reg_tt | 1.09 to 1.21 V (plan) |
| injection ratio at width code 0, the code after reset, band 32 | 0.308 (7.21 MHz), null 0.7 ps after the 74.8 ps pulse's centre, spur at the null -51.1 dBc; 0.206 (4.26 MHz) at slow, 0.408 (10.90 MHz) at fast | injection testbench, inj_reset/CORNER | 4 to 12.5 MHz |
| analog power, sum of block testbenches | about 16.2 mW, of which 2.4 mW (div16, ref_rx with the injector, bbpd) from the earlier cells | block testbenches | 22 mW with the logic |
| logic, unknown outputs after reset | 0 | logic bench (signoff) | 0 |
| logic, FTL phase wander around the phase model | 0.25 to 0.35 ps rms (deterministic, no random jitter) | make logic-test | |
| logic, cold start to LOCKED around the unit tests' start-up model (not the fitted phase-domain model) | 17.3 to 18.7 us over the reference, target and divider-phase sweeps, calibration under 0.5 LSB | make logic-test | 20 us (judged by the model bench) |
| closed loop, settling run: oscillator and dividers as stand-ins fitted to the transistors, every other block on transistors, logic in d_cosim | locked, 2.9 ps worst phase error, -4.3 ppm, lock asserted, settled 1.44 LSB below the code for 32 × fREF and 6.7 ps early of the pulse's null, 17.0 min of CPU | loop bench, clean-clone CI of the tuning rows' commit (settling run) | ±12.5 ps, 10 ppm |
| closed loop, transistor run: every block on transistors, logic in d_cosim, twelve reference cycles | 32 tank cycles and one div32r edge in each steady cycle, 6.0 ps worst phase error, the tank 6.1 ps early of the pulse's null, step corrected with the right sign, β 0.263, spur -41.2 dBc, 16.1 mW analog, 0.78 V amplitude, 7.8 min of CPU | loop bench, clean-clone CI of the tuning rows' commit (transistor run) | locked, -40 dBc, 22 mW |

The loop bench runs the two runs that the specification allows in place of a closed loop on transistors that would take over 30 minutes a corner (doc/notes/loop-two-run.md). The whole transistor loop of the first cut took 96 minutes of CPU for 1.2 us at tt (doc/notes/loop-run-cost.md) and stays a make target. The loop bench aims the tank 8 ps early of the pulse's null, the tank phase at which a pulse corrects nothing, which it reads on the transistors at each corner (doc/notes/loop-null-aim.md). That margin was set for the earlier coupled switch. With the native switch the transistor run held at the null gives -50.9 dBc against the -39.9 dBc of the 8 ps aim (doc/notes/loop-raised-tank.md, section 7). At slow and fast the loop does not lock yet, for the reasons given in signoff/pending.

The cells of the tank at 1.15 V replaced the coupled-switch cells in spice/. The findings behind that revision are L20 to L34 of the design review (doc/design_review.rst, section on the tank revision).

## 3. Use

The project needs the following tools, all on the machine it was built on: ngspice 45 with d_cosim, Icarus Verilog 13, Verilator, Yosys with read_slang, Python 3.11 (packages in requirements.txt) and the SKY130 PDK under $PDK_ROOT. Sign-off uses the machine's `signoff` command (`signoff run signoff/hodpulse.toml`). Only a run whose last line is SIGNOFF PASS is signed off; today the run ends SIGNOFF OPEN, with every row not met listed in signoff/pending.

The main job, the closed loop at the typical corner in its two runs (about 44 minutes of one core on a loaded machine), prints the lock figures and writes the settling run's lock-transient plot to build/loop-runs/tt/lock_transient.png:

    make loop-runs

`make loop` runs the whole transistor loop for 1.2 us instead (over an hour and a half of one core), and CORNER=slow or CORNER=fast moves either to another corner.

The tests and the whole sign-off run, as CI runs them:

    make ci

`make test` runs the unit tests alone (measurement code, logic tests in cocotb on Icarus, the reset test and a Yosys synthesis check). Development benches of single blocks run through `python3 bench/corner.py bench/NAME.cir --corner tt`.

The tune and fine benches run alone at one corner with `make tune CORNER=tt` and `make fine CORNER=tt` (about 4 CPU-minutes each). `make injection CORNER=slow` runs the injection testbench at the width code that the logic drives after reset (about 11 CPU-minutes), and CODES=0,1,2,3 adds the other codes. `make tuning-curves` steps every band at fine 0 and 63 at tt, slow and fast and redraws doc/tuning_curves.png.

## 4. Layout of the repository

| folder | contents |
|---|---|
| spice/ | leaf cells and the top level |
| bench/ | coil fixture, block benches, the loop and logic benches, waveform measurements (measure.py, cycles.py), behavioural stand-ins of the cells (bench/behavioural/) |
| rtl/ | control logic |
| model/ | phase and start-up models of the logic tests |
| signoff/ | sign-off configuration, locked limits and the pending list |
| sizing/ | gm/ID and delay table generator and its tables, and the fine array's grading script |
| doc/ | datasheet, design review table, design notes |
| tests/ | unit tests, logic tests, test cases |
