# fine_pair: Cs-squared grading gave unequal steps with PMOS units

The first grading of the PMOS units followed the small-signal rule, with unit sizes in proportion to Cs² and 1/Cs falling linearly from 149 fF at code 0 to 358 fF at code 64. The stepped testbench at tt (schematic, band_bank at band 32, gain code 8, 80 periods a code) read single steps of 336 kHz at code 0, 545 kHz at code 32 and 733 kHz at code 63, with a fine range of 31.3 MHz. The tank shift per fF of source capacitance therefore fell only about as 1/Cs between 150 and 350 fF. A likely cause is that pair B switches hard and the source swing shrinks as Cs grows (0.40 V differential peak at code 0 and 0.17 V at code 64 in the ends testbench at tt), so the small-signal law does not hold.

The units were regraded from the measured single steps for 445 kHz each. Cs then ends at 301 fF (r = 2.02), and the fixed MIM between the sources was enlarged to hold Cs(0) at 149 fF because the smaller units bring less low-state capacitance.

In that run the group steps read lower than the single steps (469 kHz a code from 16 to 32 against 545 kHz from 32 to 33). Up to 16 units then shared one 500 ohm driver, while the logic drives every bit from its own cell, so both fine testbenches now give every bit its own driver.

With every bit on its own driver and the regraded units, the stepped testbench at tt (schematic, 40 periods a code) read 399 kHz from code 0 to 1, 455 kHz around code 32 and 409 kHz from code 63 to 64, with a fine range of 28.07 MHz. Group and single steps now agree (454.6 and 454.5 kHz around code 32), and the regrade, fitted to a run with shared drivers, overshot at both ends. The steps lie within 330 to 480 kHz but spread from -9% to +4% about their mean of 438 kHz, against the 5% that the grading is meant to hold. A second pass from this run's steps was not made.


At gain code 8 the ends testbench (schematic, 40 periods a code) read a fine range of 23.6 MHz at slow with steps of 255, 370 (mean over codes 1 to 63) and 379 kHz, and 34.2 MHz at fast with 544, 535 and 455 kHz. The first step at slow is short by the same trend as at tt, only larger, and the fast range is above 30 MHz until GAIN lowers the fine pair's current.
