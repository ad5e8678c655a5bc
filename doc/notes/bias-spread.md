# bias: core current spread on n+ diffusion

The beta multiplier's resistor is sky130_fd_pr__res_generic_nd (w = 1, l = 25.4, about 3 kΩ). Its resistance rises with temperature (tc1 of 1.42e-3 per °C) while the mobility falls, so ib_core moves far less over temperature than on high-resistance poly, where it spread 2.16 to 1. The plan asks for 1.4 to 1 or less, and the cell gives 1.41.

## 1. Figures

The table gives the outputs of the dco_bias testbench at gain 8, averaged from 2.5 to 3 µs after a 1 µs supply ramp (build/dev/core/bias/dco_bias_CORNER).

| corner | ib_core (µA) | ib_tap (µA) | bias power (mW) | start (µs) |
|---|---|---|---|---|
| tt | 50.87 | 25.41 | 0.506 | 0.81 |
| slow | 51.19 | 25.54 | 0.483 | 0.79 |
| fast | 50.58 | 25.31 | 0.530 | 0.87 |
| ss -40 °C 1.71 V | 41.85 | 20.87 | 0.396 | 1.00 |
| ff 125 °C 1.71 V | 58.95 | 29.49 | 0.557 | 0.74 |

The spread is 58.95 / 41.85 = 1.409, set by the two crossings. The three corners agree within 1.2%.

## 2. Attempts

1. The resistor's length was moved with the nominal current: l = 18 gave 1.437 and l = 34 gave 1.402 (build/dev/core/scratch), because a lower current moves the devices toward weak inversion, where the current follows the thermal voltage. l = 34 cuts the current to 34 µA at tt, which the mirrors would then have to scale back, so the length was kept.
2. The kit's other diffusion and well resistors have temperature coefficients of 1.26e-3 (p+ diffusion) and 1.48e-3 (n-well) per °C, no more than n+ diffusion, so none of them reduces the spread.

What remains is 0.6% over the limit at the crossings. The gain trim's 16 codes of about 7% each cover it in the fine pair's current, but pair A's current, and with it the amplitude, follows the spread.

## 3. Start-up at ss -40 °C

With n+ diffusion the start-up circuit held the multiplier at 5.8 µA at ss -40 °C 1.71 V. XSN (w = 1, l = 1) could not pull kick low with nb at 0.64 V, so XST kept pb tied to nb. XSN is now w = 4, l = 0.5, and the multiplier starts at every corner and both crossings.
