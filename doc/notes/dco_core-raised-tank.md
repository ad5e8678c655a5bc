# dco_core on the tank at 1.15 V

Pair A is LVT (w = 96, l = 0.15) on a 66 to 1 tail mirror from ib_core, and the coil's centre tap sits on tap_reg at 0.64 of vdd. Pair A at w = 80 gave a start-up margin of 1.98 at slow, so it was widened to 96, which moves the tank down by 17 MHz.

## 1. Results by corner

The dco testbench (bench/dco.cir) runs bias, tap_reg, dco_core, fine_pair and band_bank on transistors with the coil at band 32, fine 32 and gain 8, and reads the window from 58 to 80 ns. The start-up margin comes from the small-signal testbench (bench/dco_margin.cir) at the same codes. The tail margins are vds less vdsat of pair A's tail and of pair B's two tails, given as the lowest value in the window and the window mean. The trough is the level less the single-ended amplitude. Every figure is from the schematic, and the run folders are build/dev/me/b2_dco_CORNER and build/dev/me/b2_dco_margin_CORNER.

| corner | ct (V) | level (V) | amplitude (V diff. peak) | trough (V) | pair A tail, min / mean (V) | pair B tails, min / mean (V) | pass device (V) | start-up margin | frequency (GHz) | power (mW) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.155 | 1.152 | 0.815 | 0.745 | 0.299 / 0.408 | 0.278 / 0.412 | 0.427 | 2.96 | 3.922 | 9.38 |
| slow | 1.100 | 1.097 | 0.686 | 0.754 | 0.168 / 0.250 | 0.157 / 0.279 | 0.339 | 2.14 | 3.696 | 8.94 |
| fast | 1.213 | 1.210 | 0.907 | 0.756 | 0.425 / 0.541 | 0.398 / 0.532 | 0.494 | 3.79 | 4.163 | 9.79 |
| ss -40 °C 1.71 V | 1.097 | 1.095 | 0.607 | 0.791 | 0.217 / 0.306 | 0.205 / 0.308 | 0.463 | 2.69 | 3.706 | 7.23 |
| ff 125 °C 1.71 V | 1.104 | 1.101 | 0.923 | 0.639 | 0.257 / 0.330 | 0.233 / 0.368 | 0.292 | 2.94 | 4.131 | 10.20 |

Every corner and crossing meets the plan: the amplitude lies within 0.5 to 1.1 V, the trough is 0.5 V or more, pair A's tail keeps 0.1 V or more over saturation at slow (0.168 V at its lowest), and the start-up margin is 2 or more at slow and ss -40 °C. The lowest amplitude, 0.607 V at ss -40 °C 1.71 V, is the one div2 must divide at. Each run took under 1 CPU-minute.

## 2. What was run and what was not

Only gain 8 was run here. The tails at gain 0 and 15 are in the fine pair's ends testbench. The bias in these runs is the cell on n+ diffusion with the multiplier's ratio at 16 (spread 1.359). With the earlier ratio of 4 (spread 1.409, runs build/dev/me/dco_CORNER) the figures differed by 0.02 V of amplitude or less, and the amplitude at ss -40 °C 1.71 V was 0.587 V. Mismatch was not run.
