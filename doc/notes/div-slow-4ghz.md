# div16 sampling clock at the slow corner near 4 GHz

At the slow corner near 4.0 GHz, the flop that retimes div32r fails, and the phase snapshot flops on the same clock fail with it. div2 and the Johnson counter keep counting. In every run below, d2 has a period of exactly two tank periods and jb7 rises once every 32. The fault is in the sampling clock clk4d. Its last two inverter stages lose swing at the slow corner, so clk4d reaches the flops as a short pulse that does not reach the supply. With that clock, the evaluate stage of the TSPC flops cannot discharge its dynamic node in one cycle.

## Runs

Every run is a 60 ns transient at the slow corner (ss, 1.71 V, 125 °C, res and cap high), started through corner.py. The decks are copies of the dividers bench (div_chain), each with one frequency and amplitude and with the internal divider nodes written out. They are in build/helper_div/decks/, which is not under version control. In the decks named bias, div2's ib_div comes from the bias block at gain 8, as in the top level, instead of the bench's ideal 50 µA. The bias block delivers 52.2 µA there. The held deck keeps ref_clk and rst low from the start, as the tuning runs of the loop bench do. Figures are taken after the count starts at 21 ns. s2 is the second-stage node of the retiming flop, read at its lowest after each sampling edge that should discharge it. The worst first edge is the first sampling edge after jb7 changes.

| Deck | Tank | ib_div | clk4d high, peak | s2 typical, worst first edge | div32r | Phase code errors |
|---|---|---|---|---|---|---|
| probe_3g9_a50 | 3.9 GHz, 0.50 V | 50 µA | 130 ps, 1.66 V | 0.02 V, 0.08 V | clean, fall 200 ps | not saved |
| probe_3g9_a66 | 3.9 GHz, 0.66 V | 50 µA | 125 ps, 1.64 V | 0.03 V, 0.08 V | clean, fall 221 ps | not saved |
| probe_4g0_a50 | 4.0 GHz, 0.50 V | 50 µA | 130 ps, 1.66 V | 0.01 V, 0.17 V | clean, fall 225 ps | not saved |
| probe_4g0_a66 | 4.0 GHz, 0.66 V | 50 µA | 120 ps, 1.61 V | 0.04 V, 0.14 V | clean, fall 255 ps | not saved |
| held_4g0_a72 | 4.0 GHz, 0.72 V | 50 µA | 118 ps, 1.60 V | 0.05 V, 0.14 V | clean, fall 263 ps | not saved |
| probe_4g1_a50 | 4.1 GHz, 0.50 V | 50 µA | 138 ps, 1.68 V | 0.00 V, 1.30 V (missed) | one rise per 32, 130 ps later than at 0.66 V | not saved |
| probe_4g1_a66 | 4.1 GHz, 0.66 V | 50 µA | 118 ps, 1.60 V | 0.04 V, 0.59 V | clean, fall 194 ps | not saved |
| ideal_4g0_a66 | 4.0 GHz, 0.66 V | 50 µA | 120 ps, 1.61 V | 0.04 V, 0.14 V | clean, fall 255 ps | 0 in 63 |
| bias_3g8_a60 | 3.8 GHz, 0.60 V | bias | 122 ps, 1.63 V | 0.05 V, 0.08 V | clean, fall 235 ps | 0 in 63 |
| bias_3g9_a66 | 3.9 GHz, 0.66 V | bias | 111 ps, 1.56 V | 0.13 V, 0.16 V | clean, fall 296 ps | 0 in 63 |
| bias_4g0_a66 | 4.0 GHz, 0.66 V | bias | 100 ps, 1.48 V | 0.32 V, 0.42 V | one rise per 32 but 77 ps late, fall 600 ps | 40 in 63 |
| bias_4g0_a72 | 4.0 GHz, 0.72 V | bias | 98 ps, 1.46 V | 0.41 V, 0.51 V | 9 rises in 38 ns, fall 1.03 ns with 33 ps runts | not saved |

Fall times are 90 to 10 %. These twelve runs are all that were made. With the ideal reference current, the dividers work at 3.9, 4.0 and 4.1 GHz with 0.5 and 0.66 V, and at 4.0 GHz with 0.72 V and the reference and reset held. The held run also shows that the reset path does not cause the failure. rsq keeps its operating-point level of 1.71 V, so rb stays high. With the bias block, 4.0 GHz fails at both amplitudes, and 3.9 and 3.8 GHz pass.

## Cause

clk4d is clk4 behind six inverters, as the note on the div16 sampling window describes. The first four (c1 to c4) are minimum inverters. c4 and c7 each drive a stage about 3.5 times their size, and the clk4d driver has a fan-out of about 3 into the ten flop clocks. The note on the div2 input chain found that an inverter with a fan-out of 2.5 or more has a gain below 1 at 4 GHz at the slow corner, and c4 and c7 behave that way. In ideal_4g0_a66, c4 swings from 0.11 to 1.53 V, c7 from 0.23 to 1.44 V and clk4d from 0.00 to 1.61 V. When a stage does not reach the rails, small shifts in the edges before it change the high time at the next stage a great deal. With ib_div from the bias block, clk4 falls 1.3 ps earlier (125 instead of 126 ps high). That shift cuts the high time of clk4d from 120 to 100 ps and its peak from 1.61 to 1.48 V (bias_4g0_a66).

In that pulse, the retiming flop's evaluate stack leaves s2 at 0.32 V instead of 0.04 V. The stack is two NMOS in series, the lower one gated by clk4d. The output PMOS therefore turns only partly on, and qb climbs a little each cycle. div32r then takes 0.6 ns (0.66 V) or 1.0 ns (0.72 V) to fall, with a ripple at the tank period that crosses mid-rail several times at 0.72 V. Its rising edge, which the detector uses, comes 77 ps later than with the ideal current. The snapshot flops share clk4d, and in bias_4g0_a66 the even counts from 8 to 26 read wrong, mostly in the parity bit.

The loop's tuning runs at band 14 and 15 at slow show the same waveform. Their tank swings 0.70 to 0.76 V differential peak. div32r rises about once every 32 tank periods, but it falls over 0.29 to 1.46 ns with a ripple at the tank period, against 0.13 ns at band 32 (3.8 GHz). Those runs did not save clk4d, so the match rests on the shape of div32r and on the bench runs above. The datasheet's div2 row at slow (Blocks and budgets) was measured with the ideal 50 µA. That source hides a thin margin, since 120 ps and 1.61 V on clk4d work and 100 ps and 1.48 V do not.

A second, smaller margin shows at 4.1 GHz with the ideal current. There a change of jb7 reaches the retiming flop only 93 to 138 ps before the next sampling edge, and that edge catches the change only in part. At 0.66 V, the edge after jb7 falls leaves s2 at 0.59 V. At 0.5 V, it leaves s2 at 1.30 V, so the fall is caught one tank period late. The edge after jb7 rises also pulls s2 down to 0.92 V, where s2 should stay high, and div32r rises 130 ps later than at 0.66 V.

## Proposed fix

The proposal is to resize the sampling-clock chain in div16 so that every stage swings from rail to rail at slow and 4.1 GHz. From c3 onward, each stage should have a fan-out of 2 or less, as the clk4 driver in div2 already has. This means larger c3 and c4 and a gentler taper into clk4d, probably with one more pair of stages. After resizing, the delay must be centred again on the settled window of the counter (280 ps at slow today), and jb7's arrival must be checked against the next sampling edge at 4.1 GHz. The check proposed is the dividers bench at slow, 4.1 GHz and 0.5 to 0.75 V, with ib_div from the bias block. It should show clk4d within 0.1 V of the supply and at least 120 ps high, s2 below 0.1 V after every edge that discharges it, and no phase-code errors. The dividers bench itself should take ib_div from the bias block or sweep it by ±10 %, because the ideal 50 µA hides this failure. No fix has been simulated.

The loop was not run again with the divider nodes saved. The bias-fed bench was not run at 4.1 GHz or at 0.5 V, and no run was made at tt or fast.
