# bias: core current spread on n+ diffusion

The beta multiplier's resistor is sky130_fd_pr__res_generic_nd (w = 1, l = 44.1, about 5.2 kΩ) and XM2 is 16 times XM1 (w = 128, l = 1). The resistance rises with temperature (tc1 of 1.42e-3 per °C) while the mobility falls, so ib_core moves far less over temperature than on high-resistance poly, where it spread 2.16 to 1. The design target is a spread of 1.4 to 1 or less over the three corners and both crossings. With XM2 at 4 times XM1 and l = 25.4 the cell gave 1.409, and with the ratio of 16 it gives 1.359.

## 1. Figures

The table gives the outputs of the dco_bias testbench at gain 8, averaged from 2.5 to 3 µs after a 1 µs supply ramp. They come from the schematic (build/dev/bias3/dco_bias_CORNER).

| corner | ib_core (µA) | ib_tap (µA) | ib_tap / ib_core | bias power (mW) | start (µs) |
|---|---|---|---|---|---|
| tt | 50.85 | 25.40 | 0.4996 | 0.506 | 0.81 |
| slow | 51.48 | 25.69 | 0.4989 | 0.486 | 0.74 |
| fast | 50.97 | 25.51 | 0.5005 | 0.534 | 0.88 |
| ss -40 °C 1.71 V | 43.19 | 21.54 | 0.4987 | 0.409 | 1.00 |
| ff 125 °C 1.71 V | 58.72 | 29.38 | 0.5003 | 0.555 | 0.69 |

The spread is 58.72 / 43.19 = 1.359, set by the two crossings. The bias power at tt is 0.506 mW, as before. The start time is when ib_core passes 25 µA, and kick sits below 7 mV at every corner once the multiplier runs. The gain trim's ends were run at the same five points, and ib_fine follows ib_core's spread at both. The table gives ib_fine in µA (build/dev/bias3/gain0, build/dev/bias3/gain15).

| gain | tt | slow | fast | ss -40 °C 1.71 V | ff 125 °C 1.71 V |
|---|---|---|---|---|---|
| 0 | 21.94 | 22.19 | 22.03 | 18.57 | 25.43 |
| 15 | 75.89 | 76.42 | 76.42 | 63.15 | 87.69 |

With a supply ramp of 100 ns or 2 µs instead of 1 µs the multiplier also starts at all five points and settles to the same currents (build/dev/bias3/ramp100n, build/dev/bias3/ramp2u).

## 2. Where the spread comes from

Each factor was moved alone from tt (27 °C, 1.8 V, nominal resistor) in the same testbench, and the crossings were run once more at 1.8 V. The table gives ib_core in µA for the old cell (build/dev/bias3/decomp, its tt row from build/dev/bias3/base) and the new one (build/dev/bias3/decomp_final, its tt row from section 1).

| point | ratio 4, l = 25.4 | ratio 16, l = 44.1 |
|---|---|---|
| tt | 50.87 | 50.85 |
| tt -40 °C | 45.70 | 46.63 |
| tt 125 °C | 55.82 | 55.53 |
| ss 27 °C, nominal resistor | 54.56 | 54.15 |
| ff 27 °C, nominal resistor | 47.46 | 47.75 |
| tt, resistor high | 44.62 | 45.05 |
| tt, resistor low | 59.04 | 58.30 |
| tt 1.71 V | 49.57 | 49.96 |
| tt 1.89 V | 52.12 | 51.71 |
| ss -40 °C 1.8 V, resistor high | 43.04 | 44.01 |
| ff 125 °C 1.8 V, resistor low | 60.35 | 59.69 |

The supply is a small share. At 1.8 V the crossings spread 1.402 (old) and 1.356 (new) against 1.409 and 1.359 at 1.71 V, because 1.71 V lowers both crossings by about the same 2 to 3%. Mirror or cascode output conductance was therefore left alone.

The rest is the resistor's sheet corner (±10%, 1.32 to 1 in the current), temperature (1.22 to 1 from -40 to 125 °C) and the FET process (1.15 to 1, with ss giving more current than ff). At the crossings the first two add and the FET process subtracts, so the spread is about the resistor's share times the temperature share over the FET share. The ratio of 16 cuts the resistor's share to 1.29 and the temperature share to 1.19, while the FET share falls only to 1.13.

## 3. Attempts

Attempts 3 to 7 keep ib_core at tt within 0.2% of 50.87 µA by tuning the resistor's length, and each ran at the three corners and both crossings.

1. The resistor's length was moved with the nominal current: l = 18 gave 1.437 and l = 34 gave 1.402 (build/dev/core/scratch), because a lower current moves the devices toward weak inversion. l = 34 cuts the current to 34 µA at tt, which the mirrors would then have to scale back, so the length was kept.
2. The kit's other diffusion and well resistors have temperature coefficients of 1.26e-3 (p+ diffusion) and 1.48e-3 (n-well) per °C, no more than n+ diffusion, and wider sheet corners, so none of them reduces the spread.
3. The inversion level was moved through XM1's size at a ratio of 4. The results are listed in the following table.

   | XM1 | spread | run folder |
   |---|---|---|
   | w = 4, l = 1 | 1.474 | build/dev/bias3/w4_k4 |
   | w = 16, l = 1 | 1.394 | build/dev/bias3/w16_k4 |
   | w = 32, l = 1 | 1.401 | build/dev/bias3/w32_k4 |
   | w = 8, l = 0.5 | 1.396 | build/dev/bias3/w8_l05 |
   | w = 8, l = 2 | 1.536 | build/dev/bias3/w8_l2 |

   The best of these leaves too little margin.
4. XM2's body was tied to its source (an isolated p-well), which removes its body effect: 1.400 (build/dev/bias3/w8_bsrc).
5. Low-Vt devices for XM1 and XM2 gave 50.9 µA at tt, but at ss -40 °C 1.71 V the multiplier stayed at 15 µA with kick high, so the start-up held it (build/dev/bias3/lvt). They were dropped.
6. The size ratio of XM2 to XM1 was raised with XM1 at w = 8, l = 1. The results are listed in the following table.

   | ratio | XRS length | spread | run folder |
   |---|---|---|---|
   | 2 | 14.0 | 1.513 | build/dev/bias3/w8_k2 |
   | 8 | 35.2 | 1.374 | build/dev/bias3/w8_k8 |
   | 16 | 44.1 | 1.359 | build/dev/bias3/k16_w8 |
   | 24 | 49.0 | 1.355 | build/dev/bias3/k24_w8 |
   | 32 | 52.4 | 1.354 | build/dev/bias3/k32_w8 |

   XM1 at w = 4, 12 or 16 with ratios of 16 to 32 gave 1.356 to 1.385 (build/dev/bias3/k16_w4 to k32_w16). Beyond 16 the gain is under 0.5% for a wider XM2, so a ratio of 16 is used.
7. A p-well resistor in deep n-well (sky130_fd_pr__res_iso_pw, tc1 of 3.53e-3 per °C) in series with the n+ diffusion flattens the temperature share, but its sheet corner of ±27% adds more than that removes. At 15% of the resistance the spread was 1.385 and at 30% it was 1.417, with slow and fast drifting apart (build/dev/bias3/k16_pw15, build/dev/bias3/k16_pw30).

The gain trim's 16 codes of about 7% each still cover what is left in the fine pair's current. Pair A's current, and with it the amplitude, follows the 1.36 to 1 spread.

## 4. Start-up at ss -40 °C

With n+ diffusion the start-up circuit held the multiplier at 5.8 µA at ss -40 °C 1.71 V. XSN (w = 1, l = 1) could not pull kick low with nb at 0.64 V, so XST kept pb tied to nb. XSN is now w = 4, l = 0.5, and the multiplier starts at every corner and both crossings. XM2 now puts four times its former gate area on nb, and the start-up still releases at 1.00 µs at ss -40 °C 1.71 V, as before.

## 5. What was run

The dco_bias testbench ran at gains 0, 8 and 15, at tt, slow, fast and both crossings, on the schematic with its wire estimates. The other gain codes, mismatch samples and the blocks' own testbenches on the new cell were not run. XM2 and XRS have no layout yet, so the larger XM2 (32 fingers) and the longer resistor are not yet in any extracted figure.
