# Loop: the tank aimed at the pulse's null

## 1. What set the first loop's spur

A pulse has a null, the tank phase at which it corrects nothing. The first loop bench aimed the tank at the pulse centre, and the FTL held a frequency offset that made up the correction each pulse then gave. A hold run on transistors at tt (injection on, band 35, fine 29, reference at that code's free-running frequency over 32) holds the tank 22.3 ps late of the pulse centre with the coupled switch, so at the centre each pulse corrected about 0.43 × 22 ps = 9.5 ps. That is the -26.5 dBc of the first loop (about 12 ps a cycle), and the 1700 ppm pull that the bench carried as PULL_PPM. Most of the first loop's spur therefore came from the bench's aim, and only the disturbance inside the pulse comes from the coupled switch itself.

## 2. The stand-in core has no null

The settling run's tanh core is fitted in frequency, fine step, amplitude and divider place, but not in its response to a pulse. In the same hold run it is held nowhere: it slips 6.6 ps later every reference cycle. It is held at the transistors' null when its free frequency is raised by 370 to 382 ppm, which the bench finds in four to six hold runs of 20 reference cycles (about 70 s of CPU each). Its hold range ends about 5 ps late of the null (held 26.0 ps late of the centre at +292 ppm, slipping at +176 ppm), and its injection ratio there is about 0.17, against 0.43 at the centre.

## 3. Runs and fixes

The table lists the development runs at tt (schematic, bench/loop.py --corner tt).

| run | aim, start | what was seen | change that followed |
|---|---|---|---|
| loop_tt1 | null, 50 ps late, code 4 LSB slow | the stand-in slipped a whole tank period before the pulses held it, so div32r stayed off the strobe, early stayed 0 and the code walked at 1/32 LSB a cycle | start early of the null, on the fast side |
| loop_tt2 | null, 50 ps early, code 4 LSB fast | early flipped with the tank 5.5 ps late of the null (between +4.8 and +6.6 ps), past the stand-in's hold range, which slipped half a period at 0.6 us; the transistor run from that state held within 10 ps of the null with a -42.3 dBc spur but gave no injection ratio | aim 8 ps early of the null |
| loop_tt4 | 8 ps early of the null, 40 ps early, code 4 LSB fast | transistor run passed (1.2 ps from the null, -50.1 dBc, β 0.39); the settling run held within 9.3 ps but was still relaxing, 10.07 ppm over its last 50 cycles, and lock was asserted at 0.55 us, inside that window | start 2 LSB fast, settling run 1.0 us |
| loop_tt5 | as loop_tt4, 2 LSB fast, 1.0 us | see the datasheet, section 4 | |

The detector in the settling run decides about 5.5 ps later than the balance testbench gives. Part of that may be the stand-in div16, whose div32r has 15 ps edges against the real output inverter's. A stand-in with a copy of that inverter was tried (build/dev/me/loop_tt3), but its fit did not close within five passes (-23.8 ppm against 20 ppm), so it was not taken.

The bench now aims the loop HOLD_MARGIN (8 ps) early of the transistors' null. On the late side the coupled switch holds the stand-in only about 5 ps further, so an aim at the null itself, with the detector's 5.5 ps, slips. The strobe replica's fixed load went from 30 to 54 fF to move the strobe 18.4 ps later (bbpd testbench at tt, trim code 8), because the 4-bit trim spans only 24.6 ps and the null lies 22.3 ps from where the bench aimed before. The trim step is now 1.63 to 1.67 ps at tt.

## 4. Corners

At slow the transistor tank is not held in the hold run (its phase moves 12.6 ps over the last four pulses, build/dev/me/loop_slow4), so the coupled switch has no null there and the bench prints loop.locked = 0 without running the loop. This is the case the plan gives for the coupled switch at low β. A switch straight across the tank keeps its null inside the pulse, but needs the tank near 0.8 V.
