# div2 input on the tank at 0.64 of vdd

## 1. Design

The div2 input stage is an NMOS CML pair on a 200 µA tail with 3.5 kΩ loads, followed by self-biased inverters, the squaring chain and the TSPC divide-by-2. Its gates are coupled to the tank through two 100 fF cap_mim_m3_1 capacitors and returned to vdd through 34 kΩ of res_xhigh_po each, as in the 0.8 V trial (commit 8b8d747). The pair therefore keeps the operating point it had with its gates on the tank at vdd, whatever level tap_reg holds. The tank now rests at 0.64 of vdd (1.09, 1.15 and 1.21 V at 1.71, 1.8 and 1.89 V). Gates taken straight from the tank would sit lower than the 3/4 of vdd at which the trial's tail fell to 0.39 V at the slow corner and clk4's duty cycle moved with amplitude, so the coupling stays.

The d2 driver was also resized. Its NAND delays the falling edge of d2 by two inverters, and both were minimum inverters, the second of them driving 10 µm of NAND gate. At ss -40 °C d2z then reached only 1.49 V and d2 stayed between 1.0 and 1.7 V. With d2z four times wider d2 swung fully there, but d2y, still a minimum inverter, then drove four times the load, and at the slow corner d2 ran at 0.72 duty and its low level rose to 0.21 V at 4.1 GHz (build/dev/div/d2fix_runs/div_chain_slow). The two delay inverters now taper at a fan-out of 2, which keeps d2 at 0.54 to 0.60 duty at every corner. The delay from the tank to div32r moved by less than 1 ps at tt.

The table lists the changes against the cell with its gates on the tank at vdd.

| item | tank at vdd | tank at 0.64 of vdd |
|---|---|---|
| gate drive | tank | 100 fF MIM from the tank, gates returned to vdd through 34 kΩ |
| d2y inverter | nfet 0.42 µm, pfet 0.84 µm | nfet 0.84 µm, pfet 1.68 µm |
| d2z inverter | nfet 0.42 µm, pfet 0.84 µm | nfet 1.68 µm, pfet 3.36 µm |
| tank node wire estimate | none | 4 fF (bottom plate and route) |
| gate node wire estimate | none | 1 fF |

## 2. Testbench

The dividers testbench drives each tank node from a sine source through 100 Ω, about a common mode of 0.64 of vdd, and loads div2 with div16, whose outputs carry the detector and wire loads of the top level. The oscillator itself is not in the bench, because the coupling capacitors block the tank's level and only its amplitude and frequency reach the stage. ib_div is an ideal 50 µA. Each corner runs 0.5 and 1.1 V differential peak, the ends of the oscillator's amplitude window, at 3.9, 4.0 and 4.1 GHz.

div2 is judged apart from div16. It divides when d2 rises 32 times in 64 tank periods (within 0.02 of a period) and clk4 and d2 both come within 10 % of vdd of each rail. The whole chain divides cleanly when, in addition, div32r rises once every 32 tank periods (within 0.01) and the phase code steps by one at each of 34 sampling edges. Levels, duty cycles, power and tank load are taken over 32 tank periods from 30 ns, so that they do not depend on div32r. Power is div2's own supply, and the tank load is the capacitance and parallel resistance on tankp. Every figure is from the schematic with estimated wire loads.

## 3. Results by corner

The table gives, for each corner and amplitude, whether div2 divides and whether the chain divides cleanly at 3.9, 4.0 and 4.1 GHz, and div2's figures at 4.0 GHz. The tail is the common source node of the CML pair, and the CML swing is the peak-to-peak level on one load.

| corner | amplitude | div2 divides | chain (div32r and phase code) | clk4 | clk4 duty | d2 | d2 duty | tail min / mean | CML swing | gate crest | power | tank load |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.5 V | yes / yes / yes | clean / clean / clean | -0.06 to 1.92 V | 0.492 | -0.04 to 1.84 V | 0.554 | 0.84 / 0.88 V | 0.65 V | 2.03 V | 2.23 mW | 10.5 fF |
| tt | 1.1 V | yes / yes / yes | clean / clean / clean | -0.06 to 1.92 V | 0.493 | -0.04 to 1.84 V | 0.554 | 0.86 / 0.97 V | 0.69 V | 2.32 V | 2.24 mW | 9.7 fF |
| slow | 0.5 V | yes / yes / yes | clean / clean / 33 code errors | -0.05 to 1.82 V | 0.509 | 0.00 to 1.75 V | 0.590 | 0.74 / 0.76 V | 0.65 V | 1.95 V | 1.99 mW | 10.5 fF |
| slow | 1.1 V | yes / yes / yes | clean / clean / double div32r edges, 33 code errors | -0.05 to 1.82 V | 0.500 | 0.00 to 1.75 V | 0.589 | 0.75 / 0.83 V | 0.73 V | 2.23 V | 2.00 mW | 9.9 fF |
| fast | 0.5 V | yes / yes / yes | clean / clean / clean | -0.05 to 2.01 V | 0.488 | -0.04 to 1.93 V | 0.538 | 0.95 / 1.00 V | 0.60 V | 2.12 V | 2.48 mW | 10.5 fF |
| fast | 1.1 V | yes / yes / yes | clean / clean / clean | -0.05 to 2.01 V | 0.490 | -0.04 to 1.93 V | 0.538 | 0.98 / 1.11 V | 0.64 V | 2.40 V | 2.48 mW | 9.6 fF |
| slow_cold | 0.5 V | yes / yes (64.020) / no | no div32r / no div32r / no div32r | -0.07 to 1.80 V | 0.427 | -0.05 to 1.75 V | 0.546 | 0.70 / 0.74 V | 0.71 V | 1.95 V | 1.68 mW | 10.6 fF |
| slow_cold | 1.1 V | yes / no / no | no div32r / no div32r / no div32r | -0.08 to 1.23 V | – | 0.00 to 0.00 V | – | 0.72 / 0.83 V | 0.76 V | 2.23 V | – | 9.7 fF |
| fast_hot | 0.5 V | yes / yes / yes | clean / clean / clean | -0.03 to 1.81 V | 0.517 | -0.02 to 1.75 V | 0.593 | 0.82 / 0.86 V | 0.58 V | 1.94 V | 2.18 mW | 10.5 fF |
| fast_hot | 1.1 V | yes / yes / yes | clean / clean / clean | -0.03 to 1.81 V | 0.520 | -0.02 to 1.75 V | 0.593 | 0.84 / 0.93 V | 0.64 V | 2.22 V | 2.18 mW | 9.8 fF |

The run folders are build/dev/div/div_chain_CORNER. A run of the six cases costs 8.9 to 10.4 CPU minutes (tt 9.4, slow 8.9, fast 10.4, slow_cold 9.8, fast_hot 10.2).

The tank load stays within div2's 25 fF budget and the power within its 2.5 mW at tt (hodpulse datasheet, section 3). The gates reach vdd plus 0.52 V at 1.1 V of tank amplitude, a little below the vdd plus 0.55 V that gates on a tank at vdd would see. At slow_cold the 4.0 GHz column at 0.5 V passes with d2's 32 periods 5 ps long, a sign of the margin left there (section 4.1).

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

A larger CML swing therefore gives the chain its gain back at ss -40 °C, but the chain's single-ended path then leaves clk4 near 0.4 duty, outside what div16 passes there. The stage needs both: more swing into the first inverter and a duty cycle held near 0.5, for example by a second self-biased stage or by using the cmlp side, which today drives only a dummy. That change was not made, because it must be checked at every corner and crossing and the bbpd copy of the stage must follow it. With the 250 µA tail, one case each at tt (4.0 GHz, 0.5 V) and fast_hot (4.1 GHz, 1.1 V) divided cleanly with clk4 at 0.478 and 0.510 duty (build/dev/div/probe_tt_t250_40 and probe_fh_t250_41). No other case was run with it.

### 4.2 div16 at slow_cold and at slow near 4.1 GHz

div16's sampling clock fails at every slow_cold case, whether clk4 runs at 0.565 or at 0.434 duty, so div32r never rises there. Its minimum inverters c1 to c4 already lose swing, and c7, at a fan-out of about 3.5, cannot follow: with clk4 high for longer than half the period c7 stays below 0.45 V and clk4d high, and with clk4 high for less c4 peaks at 1.28 V and clk4d stays low. The window of clk4 duty that div16 passes at ss -40 °C is narrower than 0.434 to 0.565. At slow the chain gives 33 phase-code errors at 4.1 GHz at both amplitudes while d2 is clean (0.01 to 1.75 V at 0.59 duty), and clk4d swings only 0.20 to 1.70 V (build/dev/div/probe_y2x_s41). Both failures are the sampling-clock chain described in the note "div16 sampling clock at the slow corner near 4 GHz", whose proposed resizing (a fan-out of 2 or less from c3 onward, with rail-to-rail stages at slow) has not been made. div16 was not changed here.

## 5. Preset testbench

The preset testbench starts div2 and div16 from initial conditions for states 0 and 17 at 0.85 V differential peak, with the tank about 0.64 of vdd, and checks the clk4 edge that launches the first div32r edge against the prediction of the divider preset script. The table gives the results.

| corner | state 0: edge predicted / measured, first period | state 17: edge predicted / measured, first period | CPU per run |
|---|---|---|---|
| tt | 1 / 1, 32.12 | 16 / 16, 32.00 | 0.8 to 0.9 min |
| fast | 1 / 1, 32.13 | 16 / 16, 32.00 | 0.9 min |
| fast_hot | 1 / 1, 32.09 | 16 / 16, 32.00 | 0.7 min |
| slow | 1 / 2, 35.30 | 16 / 17, 33.42 | 1.0 min |

At slow both states launch one edge late, as they did in the 0.8 V trial (35.3 periods for state 0) and with the cell whose gates sat on the tank at vdd. The initial conditions of the preset script do not fit the slow corner's delays, and the script was not changed. slow_cold was not run, because div32r does not run there. The run folders are build/dev/div/div_preset_CORNER_s0 and _s17.

## 6. Not run

The oscillator was not used as the driver, ib_div was not taken from the bias block or swept, and 4.4 GHz was not run. The note on div16's sampling clock found that the ideal 50 µA hides a thin margin at slow near 4.0 GHz. The strobe path in bbpd copies div2's input stage and divide-by-2 flop, and that copy was not checked against the resized d2 driver.
