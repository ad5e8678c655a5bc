# fine_pair: grading on the tank at 1.15 V

The fine bench (bench/fine.py, schematic, all 65 codes at the band nearest 4.0 GHz and the gain code that GAIN picks) read the array of the tank at vdd on the new tank and bias with its first step 1.46 times its last at tt (493 and 337 kHz, run fine4_tt under build/dev), 1.47 at slow and 1.33 at fast. The units had been graded for the old level, and the shift per um of unit width fell by a factor of 2.9 from code 0 to code 63.

## Why the grading follows measured steps

A unit moves the tank by (gm/2ω)²·ΔC/Cs² in the small-signal picture, so units graded in proportion to Cs² would give equal steps. The measured sensitivity falls only about as Cs^-0.96 between Cs of 150 and 450 fF at tt. Pair B switches hard at the tank's amplitude, its sources swing less as Cs grows, and the large-signal reflection of Cs does not follow the small-signal law. The array is therefore graded from the fine bench's own single steps with sizing/fine_grading.py. The script reads a steps.csv of the present array, fits the sensitivity against Cs, solves the widths unit by unit for the profile asked for with the total width held, and rewrites the unit block of the cell. A last pass corrects each unit by its own step.

## The grading

The profile is flat at tt with a tilt of 2 % down the code. At fast the late steps run about 9 % above tt's relative to the early ones and at slow about 4 %, so the tilt evens the largest step over the corners. Two passes from fine4_tt and fine6_tt (on the band bank before its rework) gave units of 1.37 to 3.77 um (l = 0.35) with the total width unchanged. The first solved pass left the first unit 4 % large, which the smooth fit cannot see, and the local pass removed it.

| corner | gain code (first pass) | band | range (MHz) | largest step (kHz) | smallest step (kHz) | spread about the mean |
|---|---|---|---|---|---|---|
| tt | 8 (8) | 28 | 26.31 | 416.3 | 404.0 | 1.7 % |
| slow | 11 (10) | 11 | 26.40 | 426.7 | 383.2 | 7.1 % |
| fast | 7 (7) | 51 | 25.62 | 407.7 | 378.3 | 5.5 % |
| ss -40 °C 1.71 V | 14 (13) | 12 | 26.13 | 445.9 | 361.3 | 11.5 % |
| ff 125 °C 1.71 V | 7 (6) | 48 | 26.47 | 423.0 | 384.3 | 7.1 % |

These are the development runs fine15_CORNER, schematic, with the tank started from an .ic (doc/notes/tuning-bench-operating-point.md), on the reworked band bank and with GAIN_RULE's offset at 9. Every step is positive, and each is known within 3.4 % of the mean step by the bench's own estimate. The grading was solved on the band bank before its rework, where slow's steps were flat (2.5 % about the mean at band 15). On the reworked bank slow runs at band 11 and its steps rise by 11 % from code 0 to code 63, and at ss -40 °C 1.71 V by 23 %, so the largest step over the corners and crossings is 445.9 kHz, 34 kHz inside the plan's 480 kHz. A steeper tilt would trade tt's equality for the crossings' largest step and was not tried. The 4-bit gain trim reaches the range at both crossings, with one code to spare at ss -40 °C 1.71 V (code 14 of 15).

A trial with the total width 15 % larger, meant to bring tt's gain code down and give ss -40 °C more room, raised the range at gain 8 by only 4.5 %, and the solved grading, extrapolated past the measured Cs, left tt's steps 6.7 % apart. It was dropped.

## Bench artefacts found on the way

Linear interpolation of the tank's crossings at uneven steps misplaced them by a few femtoseconds, which is 10 kHz over a window of eight periods. Steps read from 2 ns windows scattered by 9 kHz rms about a smooth curve, and by 1.4 kHz with crossings from a cubic through two samples on each side (measure.cubic_crossings).

From the deck's own operating point ct rings for about 60 ns once the tank starts, and the tank's frequency follows it. At slow it was still falling by 75 kHz/ns at 30 ns, which raised the first steps to 740, 583 and 503 kHz (fine2_slow). Each run after the first now starts tap_reg and the bias from the previous run's last window, and the same steps read 476, 462 and 449 kHz (fine3_slow).

The first step of a sweep has no step before it, so the part of it still settling in the next window is not cancelled as it is for every later step. The first four steps wait longer and hand over to the normal settle gradually. Each segment also holds a whole number of periods at its expected frequency, so that every step lands at the same phase of the tank.
