# div16 sampling chain at ss -40 °C and 4.1 GHz

## 1. Design

The sampling flops (phase snapshot and div32r retiming) still run on clk4 behind six inverters, but the chain now tapers at a fan-out of 2 from c2 to the clk4d driver. c1 and c2 are minimum inverters with 0.2 µm channels, which keep the load on clk4 small and set most of the delay. The earlier chain had four minimum inverters and then two stages at a fan-out of about 3.5 (c4 and c7), which lost swing at the slow corner and faded completely at ss -40 °C, as the note "div16 sampling clock at the slow corner near 4 GHz" describes.

Two further changes were needed once the sampling clock ran at ss -40 °C. The parity input d2rb is now d2 behind one inverter instead of three. The counter flops have a stack and pull-up twice those of the snapshot flops, because a rising counter output needs two stages after d2 and set the end of the counter's settling. The table lists the changes.

| item | before | now |
|---|---|---|
| c1, c2 | nfet 0.42 µm, pfet 0.84 µm, l = 0.15 µm | nfet 0.42 µm, pfet 0.84 µm, l = 0.20 µm |
| c3 | nfet 0.42 µm, pfet 0.84 µm | nfet 0.84 µm, pfet 1.68 µm |
| c4 | nfet 0.42 µm, pfet 0.84 µm | nfet 1.68 µm, pfet 3.36 µm |
| c7 | nfet 1.5 µm, pfet 3.0 µm | nfet 3.4 µm, pfet 6.8 µm |
| clk4d driver | nfet 5.0 µm, pfet 10.0 µm | nfet 6.8 µm, pfet 13.6 µm |
| d2rb | d2 behind three minimum inverters (e1, e2) | d2 behind one minimum inverter |
| counter flop evaluate stack (xn2, xn3) | 0.84 and 0.64 µm | 1.68 and 1.28 µm |
| counter flop output pull-up (xp4) | 1.0 µm | 1.68 µm |

The sampling edge trails clk4 by 230 ps at tt (build/dev/div3/final_tt_40_a05) and by about 285 ps at the slow corner and 4.1 GHz (final_s_41_a05). The node names c1 to c4, c7 and clk4d are kept, so the preset script's initial conditions still apply. Its lines for e1 and e2 now name nodes that do not exist, and ngspice ignores them with a warning.

## 2. Sampling window at ss -40 °C

At ss -40 °C, 4.1 GHz and 1.1 V (build/dev/div3/vI_sc_41_a11_w, before the counter flop was changed), d2 rises about 270 ps after clk4. A falling counter output follows d2 by 65 ps and a rising one by 138 ps, or 172 ps for jb7, which carries the retiming flop and stage zero as extra load. The sampling edge came 63 ps after the earliest change and only 108 ps (73 ps for jb7) after the latest. The snapshot flops then read a rising bit one count late, and every even count from 16 to 30 read 2 low. Behind three inverters d2rb changed 135 ps after d2, 70 ps after the counter bits, and phase8 stayed at one level (build/dev/div3/vF_sc_41_dg).

The window cannot move later by much. A longer delay in c1 and c2 (0.22 or 0.25 µm channels) narrowed the clock pulse until it faded, because every stage of the chain widens one phase of the clock at ss -40 °C and the high phase of clk4 is only 125 ps there.

The attempts are listed below. Each was run at slow_cold, 4.1 GHz and 0.5 V unless stated, from copies of the netlists in build/dev/div3, with the run folder named after the attempt. Attempts 1 to 3 used div2 with a 250 µA tail and clk4 at 0.41 to 0.43 duty, and the rest used the div2 with the self-biased s3.

1. Eight stages at a fan-out of 2 from c3, p/n of 2: clk4d fades at c6 (v2w_sc_41_a05). The same chain was clean at slow and 4.1 GHz (v2w_s_41_a05).
2. The same with a p/n of 3, or of 4 on the even stages only: the high phase still fades at c6, or the low phase fades at c5 (v5_sc_41_a05, vA_sc_41_a05).
3. Six stages at a fan-out of 2: clk4d runs at 0.38 duty, with 33 code errors (vB_sc_41_a05).
4. Eight and six stages with clk4 at 0.512 duty: clk4d swings fully, but phase8 stays at one level and every other count is wrong, 33 errors each (vE_sc_41_a05, vF_sc_41_a05).
5. d2rb from one inverter, six stages: 18 errors, the even counts from 16 on reading 2 low (vG_sc_41_a05). tt was clean with the sampling edge 207 ps after clk4 (vG_tt_40_a05).
6. c1 and c2 with 0.25 µm channels: clk4d fades at c3 (vH_sc_41_a05).
7. c1 and c2 with 0.20 µm channels: 2 errors (vI_sc_41_a05). This cell ran at every corner but fast_hot (build/dev/div3/round1/div_chain_CORNER): tt, slow and fast clean, slow_cold clean at 3.9 GHz and with 0, 2 and 2, 18 errors at 4.0, 4.1 GHz for 0.5, 1.1 V.
8. c1 to c3 with 0.20 µm channels: clk4d fades at c4 (vJ_sc_41_a05). c1 and c2 with 0.22 µm: 33 errors (vK_sc_41_a05).
9. Counter flop pull-up at 1.68 µm, at 1.1 V: 18 errors, no change (vL_sc_41_a11).
10. The same with the evaluate stack doubled, at 1.1 V: 4 errors (vM_sc_41_a11). This is the cell kept.
11. Stage zero's data from an inverter of j7, at 1.1 V: 4 errors (vN_sc_41_a11). Not kept.
12. A counter flop of twice the size for stage seven alone, at 1.1 V: div32r's period 34 tank periods and 2 errors (vO_sc_41_a11). Not kept.

## 3. Results

The dividers testbench was run at every corner with this div16 and the div2 described in the note "div2 input on the tank at 0.64 of vdd". div32r runs at every corner and crossing. The phase code is clean everywhere except at slow_cold and 4.1 GHz. The table gives the phase-code errors in 34 sampling edges at 3.9, 4.0 and 4.1 GHz, div16's power at 4.0 GHz and the CPU time of the run of six cases. Every figure is from the schematic with estimated wire loads.

| corner | 0.5 V | 1.1 V | div16 power at 4.0 GHz | CPU | run folder |
|---|---|---|---|---|---|
| tt | 0 / 0 / 0 | 0 / 0 / 0 | 2.43 mW | 5.1 min | build/dev/div3/div_chain_tt |
| slow | 0 / 0 / 0 | 0 / 0 / 0 | 2.09 mW | 5.8 min | build/dev/div3/div_chain_slow |
| fast | 0 / 0 / 0 | 0 / 0 / 0 | 2.72 mW | 5.6 min | build/dev/div3/div_chain_fast |
| slow_cold | 0 / 0 / 2 | 0 / 0 / 4 | 1.84 mW | 5.2 min | build/dev/div3/div_chain_slow_cold |
| fast_hot | 0 / 0 / 0 | 0 / 0 / 0 | 2.34 mW | 5.3 min | build/dev/div3/div_chain_fast_hot |

At slow_cold and 4.1 GHz the errors are the counts 16 and 0, the two that change jb7, and at 0.5 V div32r's period is also 32.015 tank periods, outside the 0.01 allowed. The slow corner's 33 code errors at 4.1 GHz are gone.

div16 draws 2.43 mW at tt (1.35 mA), against its budget of 1.5 mW (0.83 mA) in the hodpulse datasheet (section 3, Blocks and budgets). It drew 1.96 mW before (build/dev/div3/base_tt_40_a05), so the budget was already missed, and the larger sampling chain with the shorter parity path adds 0.44 mW and the counter flops 0.03 mW (build/dev/div3/round1/div_chain_tt).

## 4. Preset testbench

The preset testbench fails at tt in both states, because of the change to div2 and not of the one to div16. The table gives the results.

| netlists | state 0: edge predicted / measured, first period | state 17: edge predicted / measured, first period | run folder |
|---|---|---|---|
| both new | 1 / 1, 63.65 | 16 / 20, no second edge in 17.5 ns | build/dev/div3/div_preset_tt_s0, _s17 |
| old div2, new div16 | 1 / 1, 32.15 | not run | build/dev/div3/vS_preset_tt_s0 |
| new div2, old div16 | 1 / 1, 63.64 | not run | build/dev/div3/vR_preset_tt_s0 |

The preset script sets s3 in div2 high. s3 now holds its own input s3in through its feedback resistor, so the operating point puts s3in at vdd as well, and clk4 stays high for the first nanoseconds until s3in has discharged. The variants of s3's bias tried for this are listed in the note on div2's input on the tank at 0.64 of vdd, section 5. None passed both states. The preset script was not changed here. Each preset run cost 0.4 to 0.5 CPU minutes.

## 5. Open points

slow_cold at 4.1 GHz still fails. The remaining errors are the counts that change jb7. The next step is to find whether the snapshot flop on jb7 or the retiming flop misses, and then to sample the counter from the static outputs j0 to j7 with a sampling edge one inverter later, or to widen the clock's low phase, in which a falling bit must charge the snapshot flop's first stage. Attempts 11 and 12 did not help. The power budget is not met. ib_div from the bias block, 4.4 GHz and the loop bench were not run.
