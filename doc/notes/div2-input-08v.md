# div2 input at the 0.8 V tank

## 1. Design

The div2 input stage is an NMOS CML pair on a 200 µA tail with 3.5 kΩ loads, followed by self-biased inverters, the squaring chain and the TSPC divide-by-2. Its gates used to sit on the tank at vdd. With the core's current fed into the coil's centre tap, the tank's mean common mode is 0.64 to 0.77 V over the corners and crossings, which would leave the pair's tail no headroom.

The gates are now coupled to the tank through two cap_mim_m3_1 capacitors of 100 fF and returned to vdd through 34 kΩ of res_xhigh_po each. The pair therefore keeps the operating point of the first cut, and everything after it is unchanged. About 0.9 of the tank swing reaches the gates, the gate nodes settle with a time constant near 4 ns, and the bottom plates face the tank, where their capacitance is carried in a 4 fF wire estimate on each tank node. The gate resistors are the main new loss on the tank (about 27 kΩ in parallel at tt, against 67 kΩ before), which is about 1 % of the coil's 251 Ω. The ports are unchanged.

The table lists the changes.

| item | before | now |
|---|---|---|
| gate drive | tank, at vdd | 100 fF MIM from the tank, gates returned to vdd through 34 kΩ |
| tank node wire estimate | none | 4 fF (bottom plate and route) |
| gate node wire estimate | none | 1 fF |

A gate bias below vdd was tried first and failed at the slow corner (section 3).

## 2. Results by corner

The dividers testbench drives each tank node from a sine source through 100 Ω and loads div2 with div16, whose outputs carry the detector and wire loads of the top level. The common mode and the oscillator's own amplitude are set by corner to the dco testbench's figures with the committed fine pair (note "dco_core: core current through the coil's centre tap", section 2). Runs with the oscillator's earlier figures (0.68, 0.71, 0.63, 0.76 and 0.71 V) at every corner, and at slow with a working value of 0.80 V, gave the same results at 0.5 and 0.85 V, because the coupling capacitors block the common mode. The testbench runs 0.85 V differential peak at 3.9, 4.0, 4.1 and 4.4 GHz at every corner, 0.5 V at 3.9 to 4.1 GHz at slow and slow_cold, and the oscillator's own amplitude at that corner at 4.0 GHz. A run divides cleanly when div32r rises once every 32 tank periods (within 0.01) and the phase code steps by one at each of 34 sampling edges. Power is div2's own supply over one div32r period, and the tank load is the capacitance and parallel resistance on tankp, both at 4.0 GHz and 0.85 V. Every figure is from the schematic with estimated wire loads, and the schematic is the one committed in 8fdf097.

The table gives one row for each corner.

| corner | tank CM | 0.5 V, 3.9 / 4.0 / 4.1 GHz | 0.85 V, 3.9 / 4.0 / 4.1 GHz | 0.85 V, 4.4 GHz | own amplitude, 4.0 GHz | clk4 duty | power | tank load | run folder |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.69 V | not run | clean / clean / clean | clean | 0.93 V, clean | 0.495 | 2.14 mW | 9.95 fF, 26.8 kΩ | build/dev/div/div_chain_tt |
| slow | 0.74 V | clean / clean / 33 code errors | clean / clean / 2 code errors | ratio 37.9 | 0.79 V, clean | 0.503 | 1.87 mW | 10.1 fF, 26.2 kΩ | build/dev/div/div_chain_slow |
| fast | 0.64 V | not run | clean / clean / clean | clean | 1.08 V, clean | 0.492 | 2.40 mW | 9.80 fF, 27.0 kΩ | build/dev/div/div_chain_fast |
| slow_cold | 0.77 V | fails / fails / fails | fails / fails / fails | fails | 0.53 V, fails | 0.58 in a debug run (section 3.3) | not measured | not measured | build/dev/div/div_chain_slow_cold |
| fast_hot | 0.74 V | not run | clean / clean / clean | clean | 1.27 V, clean | 0.521 | 2.09 mW | 10.0 fF, 25.2 kΩ | build/dev/div/div_chain_fast_hot |

The tank load stays within div2's 25 fF budget and the power within its 2.5 mW at tt (hodpulse datasheet, section 3). At slow, 0.5 V and 4.0 GHz the ratio is 31.994, inside the test's 0.01 but further from 32 than the first cut's 32.000. With 68 kΩ gate resistors the same case gave 31.989 and failed (build/dev/div/dbg_vddbias_slow), so the resistors were kept at 34 kΩ for a faster settling of the gate nodes. At tt the first cut gave the same duty cycle (0.495) and power (2.14 mW) with 5.3 fF and 67 kΩ on each tank node, in the same testbench with the tank at vdd (build/dev/div/base_div_chain_tt).

The preset testbench (first div32r edge after an initial-condition preset, states 0 and 17, 0.85 V) predicts the launching edge correctly at tt, fast and fast_hot (build/dev/div/div_preset_CORNER_s0 and _s17).

## 3. Failures

### 3.1 Gate bias at 3/4 of vdd

The first version held the gates at 3/4 of vdd from a divider, to keep the gate peaks below vdd. It divided cleanly at tt but not at slow. At 4.0 GHz clk4's duty cycle moved with the tank amplitude, 0.522 at 0.5 V and 0.478 at 0.85 V, against 0.507 and 0.503 in the first cut, and the tail node fell to 0.39 V at its lowest. div16's sampling clock passes clk4 through six inverters whose pulses shrink at the slow corner (note "div16 sampling clock at the slow corner near 4 GHz"), so its last stages lost their swing, clk4d stopped toggling and the phase code failed at every frequency. The 4.0 GHz waveforms are in build/dev/div/dbg_chain_slow and dbg_new_slow05; the whole slow run of that version was overwritten by the final one. The same pair with its gates returned to vdd gave 0.509 and 0.503 and no errors at 4.0 GHz (build/dev/div/varB_slow), and that is the design. The gate peaks then reach vdd plus 0.45 V at 1.0 V of tank amplitude, as they did in the first cut. A bias at 5/6 of vdd was tried once, but that run stopped on a collapsed time step at 17 ns (build/dev/div/dbg_varA_slow), so it decides nothing.

### 3.2 Phase code at slow, 4.1 and 4.4 GHz

At slow, 4.1 GHz gives 33 phase-code errors at 0.5 V and 2 at 0.85 V, and 4.4 GHz does not divide by 32. The first cut gives the same errors with the same code sequence (build/dev/div/base_div_chain_slow, base_div_chain_slow085). The fault is the narrow window of div16's retiming and snapshot flops at slow described in the note "div16 sampling clock at the slow corner near 4 GHz". div2 itself toggles cleanly in these runs, and no change to div2 was made for them.

### 3.3 slow_cold

slow_cold (ss, -40 °C, 1.71 V) fails in every case: div32r never rises in the 40 ns and the phase code is wrong at almost every sampling edge. The first cut fails there too, with clk4 toggling at a duty cycle of 0.02 at 3.9 GHz and 0.5 V (build/dev/div/dbg_base_slowcold). The new stage gives a full clk4 at 0.58 duty in the same case (build/dev/div/dbg_new_slowcold, 30 to 32 ns), and two faults follow it:

- In div2, d2 stays between 1.0 and 1.7 V. Its NAND's delayed input d2z comes from a minimum inverter that drives both 5 µm NAND devices, and at ss -40 °C it reaches only 1.47 V. Four times that inverter (nfet 1.68 µm, pfet 3.36 µm) gave a full d2, but at 0.63 duty (build/dev/div/dbg_d2fix_slowcold, 22 ns run).
- In div16, the sampling-clock chain loses its pulses. With clk4 at 0.58 duty, c7 stays below 0.44 V and clk4d stays high. With the d2 fix and a 300 µA tail for a larger CML swing, clk4 came out at 0.40 duty and clk4d stayed low instead (build/dev/div/dbg_fix2_slowcold).

Neither trial is in the committed schematic. The sampling-clock chain in div16 must be resized as the note "div16 sampling clock at the slow corner near 4 GHz" proposes, so that it passes a clk4 whose duty is off 0.5 by several percent. The d2 driver in div2 can then be resized and its duty re-centred at slow and slow_cold, with the phase code checked at every corner.

### 3.4 Preset testbench at slow

At slow the preset testbench measures edge 2 instead of the predicted 1 for state 0 and edge 17 instead of 16 for state 17, and the first div32r period is 35.3 and 3.1 tank periods, the second from a double edge of div32r (build/dev/div/div_preset_slow_s0 and _s17). The first cut also misses both edges by one, with periods of 36.3 and 33.2 (build/dev/div/base_div_preset_slow_s0 and _s17), so the initial conditions of the divider preset script do not fit the slow corner's delays. The script was not changed, and the double edge was not examined further.

### 3.5 Time step at ss -40 °C

The dividers testbench stopped on a collapsed time step at a ref_clk edge near 17 ns at slow_cold. A 5 fF wire load on rst, the reset wire from the logic, let the same run finish (build/dev/div/conv/v0 and v3), and the testbench now carries it.
