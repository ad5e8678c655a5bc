# dco_core on the tank at 1.15 V

Pair A is LVT (w = 96, l = 0.15) on a 66 to 1 tail mirror from ib_core, and the coil's centre tap sits on tap_reg at 0.64 of vdd. Pair A at w = 80 gave a start-up margin of 1.98 at slow, so it was widened to 96, which moves the tank down by 17 MHz.

## 1. Results by corner

The dco testbench (bench/dco.cir) runs bias, tap_reg, dco_core, fine_pair and band_bank on transistors with the coil at band 32, fine 32 and gain 8, and reads the window from 58 to 80 ns. The start-up margin comes from the small-signal testbench (bench/dco_margin.cir) at the same codes. The tail margins are vds less vdsat of pair A's tail and of pair B's two tails, given as the lowest value in the window and the window mean. The trough is the level less the single-ended amplitude. Every figure is from the schematic, and the run folders are build/dev/me/dco_CORNER and build/dev/me/dco_margin_CORNER.

| corner | ct (V) | level (V) | amplitude (V diff. peak) | trough (V) | pair A tail, min / mean (V) | pair B tails, min / mean (V) | pass device (V) | start-up margin | frequency (GHz) | power (mW) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.155 | 1.152 | 0.815 | 0.745 | 0.299 / 0.408 | 0.278 / 0.412 | 0.427 | 2.96 | 3.922 | 9.38 |
| slow | 1.100 | 1.097 | 0.683 | 0.756 | 0.168 / 0.250 | 0.159 / 0.279 | 0.339 | 2.14 | 3.696 | 8.89 |
| fast | 1.213 | 1.210 | 0.903 | 0.759 | 0.426 / 0.542 | 0.399 / 0.533 | 0.495 | 3.78 | 4.163 | 9.72 |
| ss -40 °C 1.71 V | 1.097 | 1.095 | 0.587 | 0.801 | 0.220 / 0.305 | 0.208 / 0.307 | 0.466 | 2.65 | 3.705 | 7.00 |
| ff 125 °C 1.71 V | 1.104 | 1.100 | 0.925 | 0.638 | 0.256 / 0.329 | 0.232 / 0.367 | 0.292 | 2.95 | 4.131 | 10.24 |

Every corner and crossing meets the plan: the amplitude lies within 0.5 to 1.1 V, the trough is 0.5 V or more, pair A's tail keeps 0.1 V or more over saturation at slow (0.168 V at its lowest), and the start-up margin is 2 or more at slow and ss -40 °C. The lowest amplitude, 0.587 V at ss -40 °C 1.71 V, is the one div2 must divide at. Each run took under 1 CPU-minute.

## 2. What was run and what was not

Only gain 8 was run here. The tails at gain 0 and 15 are in the fine pair's ends testbench. The bias in these runs is the cell on n+ diffusion with its 1.409 spread. Mismatch was not run.
