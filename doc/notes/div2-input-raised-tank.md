# div2 input on the tank at 0.64 of vdd

## 1. Design

The div2 input stage is an NMOS CML pair on a 250 µA tail with 3.5 kΩ loads, followed by self-biased inverters, the squaring chain and the TSPC divide-by-2. Its gates are coupled to the tank through two 100 fF cap_mim_m3_1 capacitors and returned to vdd through 34 kΩ of res_xhigh_po each, as in the 0.8 V trial (commit 8b8d747). The pair therefore keeps the operating point it had with its gates on the tank at vdd, whatever level tap_reg holds. The tank now rests at 0.64 of vdd (1.09, 1.15 and 1.21 V at 1.71, 1.8 and 1.89 V). Gates taken straight from the tank would sit lower than the 3/4 of vdd at which the trial's tail fell to 0.39 V at the slow corner and clk4's duty cycle moved with amplitude, so the coupling stays.

The d2 driver was also resized. Its NAND delays the falling edge of d2 by two inverters, and both were minimum inverters, the second of them driving 10 µm of NAND gate. At ss -40 °C d2z then reached only 1.49 V and d2 stayed between 1.0 and 1.7 V. With d2z four times wider d2 swung fully there, but d2y, still a minimum inverter, then drove four times the load, and at the slow corner d2 ran at 0.72 duty and its low level rose to 0.21 V at 4.1 GHz (build/dev/div/d2fix_runs/div_chain_slow). The two delay inverters now taper at a fan-out of 2, which keeps d2 at 0.54 to 0.60 duty at every corner. The delay from the tank to div32r moved by less than 1 ps at tt.

The tail now carries 250 µA (five fingers of the mirror) instead of 200 µA, and s3, the stage before the clock driver, is coupled from s2 through a 75 fF MIM capacitor and held on its own threshold by a 100 kΩ feedback resistor, as stage one is. At ss -40 °C the larger CML swing gives the chain its gain back, but the stages before s3 do not reach the rails there, so small changes in their levels moved clk4's duty cycle a long way (section 4.1). The self-biased s3 holds clk4 at 0.50 to 0.52 duty at every corner. The delay from a rising tank crossing to div32r, taken modulo the tank period, is 82.4 ps at tt, 4.0 GHz and 0.5 V against 83.1 ps before (build/dev/div3/base_tt_40_a05), so the strobe's aim does not move at tt.

The table lists the changes against the cell with its gates on the tank at vdd.

| item | tank at vdd | tank at 0.64 of vdd |
|---|---|---|
| gate drive | tank | 100 fF MIM from the tank, gates returned to vdd through 34 kΩ |
| d2y inverter | nfet 0.42 µm, pfet 0.84 µm | nfet 0.84 µm, pfet 1.68 µm |
| d2z inverter | nfet 0.42 µm, pfet 0.84 µm | nfet 1.68 µm, pfet 3.36 µm |
| tank node wire estimate | none | 4 fF (bottom plate and route) |
| gate node wire estimate | none | 1 fF |
| tail | 200 µA | 250 µA |
| s3 input | s2 | 75 fF MIM from s2, 100 kΩ of res_xhigh_po from s3 |

## 2. Testbench

The dividers testbench drives each tank node from a sine source through 100 Ω, about a common mode of 0.64 of vdd, and loads div2 with div16, whose outputs carry the detector and wire loads of the top level. The oscillator itself is not in the bench, because the coupling capacitors block the tank's level and only its amplitude and frequency reach the stage. ib_div is an ideal 50 µA. Each corner runs 0.5 and 1.1 V differential peak, the ends of the oscillator's amplitude window, at 3.9, 4.0 and 4.1 GHz.

div2 is judged apart from div16. It divides when d2 rises 32 times in 64 tank periods (within 0.02 of a period) and clk4 and d2 both come within 10 % of vdd of each rail. The whole chain divides cleanly when, in addition, div32r rises once every 32 tank periods (within 0.01) and the phase code steps by one at each of 34 sampling edges. Levels, duty cycles, power and tank load are taken over 32 tank periods from 30 ns, so that they do not depend on div32r. Power is div2's own supply, and the tank load is the capacitance and parallel resistance on tankp. Every figure is from the schematic with estimated wire loads.

## 3. Results by corner

The table gives, for each corner and amplitude, whether div2 divides and whether the chain divides cleanly at 3.9, 4.0 and 4.1 GHz, and div2's figures at 4.0 GHz. The tail is the common source node of the CML pair, and the CML swing is the peak-to-peak level on one load. div16 is the one described in the note "div16 sampling chain at ss -40 °C and 4.1 GHz".

| corner | amplitude | div2 divides | chain (div32r and phase code) | clk4 | clk4 duty | d2 | d2 duty | tail min / mean | CML swing | gate crest | power | tank load |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.5 V | yes / yes / yes | clean / clean / clean | -0.05 to 1.91 V | 0.502 | -0.03 to 1.83 V | 0.555 | 0.81 / 0.83 V | 0.73 V | 2.03 V | 2.37 mW | 10.9 fF |
| tt | 1.1 V | yes / yes / yes | clean / clean / clean | -0.05 to 1.91 V | 0.502 | -0.03 to 1.83 V | 0.555 | 0.81 / 0.88 V | 0.80 V | 2.31 V | 2.37 mW | 10.1 fF |
| slow | 0.5 V | yes / yes / yes | clean / clean / clean | -0.04 to 1.80 V | 0.508 | 0.02 to 1.74 V | 0.595 | 0.68 / 0.70 V | 0.69 V | 1.94 V | 2.10 mW | 10.8 fF |
| slow | 1.1 V | yes / yes / yes | clean / clean / clean | -0.04 to 1.81 V | 0.508 | 0.02 to 1.74 V | 0.595 | 0.67 / 0.73 V | 0.83 V | 2.23 V | 2.12 mW | 10.3 fF |
| fast | 0.5 V | yes / yes / yes | clean / clean / clean | -0.04 to 2.00 V | 0.500 | -0.03 to 1.93 V | 0.535 | 0.93 / 0.96 V | 0.70 V | 2.12 V | 2.62 mW | 10.9 fF |
| fast | 1.1 V | yes / yes / yes | clean / clean / clean | -0.04 to 2.00 V | 0.500 | -0.03 to 1.93 V | 0.535 | 0.94 / 1.04 V | 0.74 V | 2.40 V | 2.62 mW | 9.9 fF |
| slow_cold | 0.5 V | yes / yes / yes | clean / clean / 2 code errors, div32r 32.015 | -0.09 to 1.84 V | 0.514 | -0.04 to 1.73 V | 0.556 | 0.67 / 0.69 V | 0.80 V | 1.94 V | 1.92 mW | 11.0 fF |
| slow_cold | 1.1 V | yes / yes / yes | clean / clean / 4 code errors | -0.09 to 1.84 V | 0.521 | -0.04 to 1.73 V | 0.557 | 0.67 / 0.75 V | 0.87 V | 2.23 V | 1.95 mW | 10.1 fF |
| fast_hot | 0.5 V | yes / yes / yes | clean / clean / clean | -0.03 to 1.80 V | 0.510 | -0.00 to 1.74 V | 0.596 | 0.79 / 0.81 V | 0.65 V | 1.94 V | 2.30 mW | 10.8 fF |
| fast_hot | 1.1 V | yes / yes / yes | clean / clean / clean | -0.03 to 1.80 V | 0.510 | -0.00 to 1.75 V | 0.596 | 0.79 / 0.85 V | 0.74 V | 2.22 V | 2.29 mW | 10.1 fF |

The run folders are build/dev/div3/div_chain_CORNER. A run of the six cases costs 5.1 to 5.8 CPU minutes (tt 5.1, slow 5.8, fast 5.6, slow_cold 5.2, fast_hot 5.3).

div2 divides at every corner, crossing, amplitude and frequency. The chain is clean everywhere except at slow_cold and 4.1 GHz, where div16's snapshot flops read two or four counts wrong and, at 0.5 V, div32r's period is 32.015 tank periods. The tank load stays within div2's 25 fF budget. div2 draws 2.37 mW at tt (1.32 mA from 1.8 V), within its 2.5 mW budget in the hodpulse datasheet (section 3), and 0.14 mW more than before. At fast it draws 2.62 mW.

The earlier cell's figures (200 µA tail, s3 coupled directly, the earlier div16) are in build/dev/div/div_chain_CORNER, which is not in this checkout. There div2 stopped at slow_cold above 3.9 GHz, div32r never ran at slow_cold, and the slow corner gave 33 code errors at 4.1 GHz.

## 4. Failures

### 4.1 slow_cold above 3.9 GHz

At slow_cold (ss, -40 °C, 1.71 V) div2 divides at 3.9 GHz at both amplitudes and at 4.0 GHz at 0.5 V, but clk4 stops at 4.1 GHz at 0.5 V and at 4.0 and 4.1 GHz at 1.1 V. The squaring chain has too little gain there. At 3.9 GHz and 0.5 V the self-biased stage swings 0.32 to 1.13 V and the next three stages only 1.2 to 1.3 V each (build/dev/div/probe_y2x_sc39), so no stage regenerates and clk4's duty cycle follows small changes in the waveform: 0.565 at 3.9 GHz and 0.427 at 4.0 GHz with 0.5 V. At 4.1 GHz the signal fades along the chain and clk4 rests low. The trial's note on this corner saw the same stage give a full clk4 at 3.9 GHz only, and did not run 4.0 and 4.1 GHz with div2 judged alone.

The attempts at this corner, each at 0.5 V and 3.9 GHz, are listed below.

1. The trial's cell: d2 stays between 1.0 and 1.7 V and clk4d in div16 stays high (build/dev/div/probe_sc_trial).
2. d2z four times wider: d2 swings fully at 0.64 duty, and clk4 at 0.565 duty still leaves c7 in div16 below 0.45 V and clk4d high (build/dev/div/probe_sc_d2fix).
3. A 250 µA tail, for a larger CML swing: clk4 falls to 0.434 duty, c4 in div16 reaches only 1.28 V and clk4d stays low (build/dev/div/probe_sc_d2fix_t250).
4. The d2 driver tapered at fan-out 2 (the committed cell): d2 at 0.56 duty, and div16 as in attempt 2 (build/dev/div/probe_y2x_sc39).

One more attempt, run at the failing cases on the committed cell, shows where the fix lies:

5. A 250 µA tail (five fingers of the mirror) at 4.1 GHz and 0.5 V: the CML swing grows from 0.71 to 0.80 V, the chain reaches the rails by its fourth stage and div2 divides (d2 within 0.002 of 64 periods), but clk4 runs at 0.41 duty and div16's clk4d stays low (build/dev/div/probe_sc_t250_41). At 4.0 GHz and 1.1 V the same tail also restores d2, with clk4 at 0.38 duty (build/dev/div/probe_sc_t250_a11).

A larger CML swing therefore gives the chain its gain back at ss -40 °C, but the chain's single-ended path then leaves clk4 near 0.4 duty, outside what div16 passes there. The stage needs both: more swing into the first inverter and a duty cycle held near 0.5, for example by a second self-biased stage or by using the cmlp side, which today drives only a dummy. That change was left to the attempts that follow, because it must be checked at every corner and crossing. With the 250 µA tail, one case each at tt (4.0 GHz, 0.5 V) and fast_hot (4.1 GHz, 1.1 V) divided cleanly with clk4 at 0.478 and 0.510 duty (build/dev/div/probe_tt_t250_40 and probe_fh_t250_41). No other case was run with it.

The attempts that followed were each run at slow_cold, 4.1 GHz and 0.5 V unless stated, from copies of the netlists in build/dev/div3, where each run folder is named after its attempt. Attempts 6 to 12 used a div16 sampling chain with eight stages at a fan-out of 2 (the note "div16 sampling chain at ss -40 °C and 4.1 GHz" describes the chain kept).

6. A 250 µA tail and a complementary chain from s1n, with cross-coupled inverters a third the size of the stage between s5 and s5b and between s2 and s2b: clean at tt, but div2 drew 2.76 mW there and div16 2.53 mW. At slow_cold s2 latched low and clk4 stopped (v1_sc_41_a05).
7. The same couplers with 0.3 µm channels: s2 and s2b latched again (v4_sc_41_a05).
8. The 250 µA tail alone: div2 divides with clk4 at 0.406 duty, and the sampling clock fades at c6 (v2w_sc_41_a05). At slow and 4.1 GHz the chain was clean (v2w_s_41_a05), and at slow_cold, 4.0 GHz and 1.1 V clk4 ran at 0.382 duty (v2_sc_40_a11).
9. s5 and s2 with 1.5 times the pull-up: the gate load cut stage one's swing and clk4 stopped (v3_sc_41_a05).
10. The clock driver with 1.5 times the pull-up: clk4 at 0.432 duty, sampling clock still fading (v5_sc_41_a05). At fast_hot, 4.1 GHz and 1.1 V the chain was clean with clk4 at 0.555 (v5_fh_41_a11).
11. s2's pull-up at 2.8, 3.1, 3.6 and 4.8 µm instead of 2.4 µm: clk4 ran at 0.560 and 0.756 duty and then stopped (vC, vD, v6 and v7). The duty cycle moves that far because no stage before s3 regenerates at ss -40 °C.
12. s3 coupled through a MIM capacitor and held on its own threshold: clk4 at 0.512 duty, and the sampling clock runs with eight or six stages (vE_sc_41_a05, vF_sc_41_a05). The phase code then failed in div16, which the note on its sampling chain follows from here.

Attempt 12 is the cell now in use. Its figures are in section 3, and at slow_cold the remaining failures at 4.1 GHz are in div16's sampling window.


### 4.2 div16 at slow_cold and at slow near 4.1 GHz

The sampling chain in div16 now tapers at a fan-out of 2, its parity input comes from d2 behind one inverter, and its counter flops are stronger. The slow corner is now clean at 4.1 GHz and slow_cold at 3.9 and 4.0 GHz. slow_cold at 4.1 GHz still fails in div16's sampling window. The note "div16 sampling chain at ss -40 °C and 4.1 GHz" gives the details.

## 5. Preset testbench

The preset testbench starts div2 and div16 from initial conditions for states 0 and 17 at 0.85 V differential peak and checks the clk4 edge that launches the first div32r edge against the prediction of the divider preset script. With the self-biased s3 it fails at tt in both states, which the earlier cell passed. State 0 launches on the predicted edge 1 but the first period is 63.65 tank periods, and state 17 launches on edge 20 instead of 16 with no second edge in 17.5 ns (build/dev/div3/div_preset_tt_s0 and _s17). The preset script sets s3 high, and the feedback resistor then puts s3in at vdd in the operating point, so clk4 stays high until s3in has discharged. The new div16 with the earlier div2 passes state 0 (32.15 periods, build/dev/div3/vS_preset_tt_s0). A fix needs the preset script to set s3in as well, so that the coupling capacitor starts with its working charge. The script was not changed here, and no other corner was run.

The preset script also sets s2 low, so the coupling capacitor starts charged to s3's threshold and s3in starts that far above it whatever s3 is set to. The variants of s3's bias tried at tt are listed below, each from netlists in build/dev/div3.

1. 10 kΩ feedback: state 0 runs 35.62 periods (vP_preset_tt_s0).
2. A threshold replica in place of the feedback: clean in the dividers testbench at tt (vQ_tt_40_a05), no second div32r edge in the preset run (vQ_preset_tt_s0).
3. s3's output renamed, so that the preset leaves it to the operating point: state 0 runs 44.38 periods and state 17 launches on edge 18 (vT_preset_tt_s0, _s17).
4. The rename with 10 kΩ: state 17 passes (16 / 16, 32.00), and state 0 runs 32.35 periods, outside the 0.25 allowed (vU_preset_tt_s0, _s17).
5. The rename with 5 kΩ: state 0 runs 32.30 periods (vV_preset_tt_s0), and at slow_cold, 4.1 GHz and 0.5 V s3 then swings only 0.23 to 1.17 V, with 4 code errors (vV_sc_41_a05).

None of these was kept. The committed cell has the 100 kΩ feedback on s3.

## 6. Not run

The oscillator was not used as the driver, ib_div was not taken from the bias block or swept, and 4.4 GHz was not run. The preset testbench was run at tt only. The design places copies of div2's input stage and divide-by-2 flop in bbpd's strobe path, but bbpd's netlist holds neither. Its strobe replica is a chain of delay units ending in a copy of the retiming flop's output stage, so nothing there follows the change to s3, and bbpd was not changed. The delay from the tank to div32r moved by less than 1 ps at tt, modulo the tank period, and was not checked at the other corners against the replica.
