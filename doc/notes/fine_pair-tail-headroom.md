# fine_pair: tail headroom on the raised tank

## 1. Design

Pair B is sky130_fd_pr__nfet_01v8_lvt at w=35 l=0.15 (10 fingers). Its split tails are nfet_01v8 at w=133.2 l=0.18 (36 fingers), twice the first cut's width, and the reference diode is w=7.4 l=0.18, so the ratio stays 18 to 1. The varactor array, its grading and the fixed MIM between the sources are unchanged. The ports are unchanged.

The tails must keep 0.15 V over their saturation voltage at every corner and crossing, at gain codes 0, 8 and 15. Headroom is taken as the window's mean drain-source voltage less the window's mean BSIM4 vdsat of each tail, and the smaller of the two tails is reported. With ct at 0.64 of vdd, pair B's sources sit near 0.35 V at slow and gain 8, and near 0.30 V at gain 15, where pair B's gate-source voltage is highest. The tails' saturation voltage at the gain-15 current is the binding term.

## 2. Attempts

Two tail sizes were run in the ends testbench (schematic, band 32, ct held by an ideal source at 0.64 of vdd with 5 pF of MIM, today's tail version of dco_core, bias on high-resistance poly). The table below gives the tail headroom at slow.

| attempt | tails | gain 0 | gain 8 | gain 15 | fine range at tt | run folders |
|---|---|---|---|---|---|---|
| 1 | w=133.2 l=0.5 | 0.285 V | 0.151 V | 0.065 V | 28.6 MHz | build/dev/fine/ends_r1_tt, build/dev/fine/ends_r1_slow |
| 2 | w=133.2 l=0.18 | 0.349 V | 0.243 V | 0.173 V | 23.9 MHz | build/dev/fine/ends_r2_tt, build/dev/fine/ends_r2_slow |

In attempt 1 the tails' vdsat at slow was 0.195 V at gain 8 and 0.231 V at gain 15, so doubling the width alone met gain 8 by 1 mV and missed gain 15 by 85 mV. A DC sweep of one device at slow (build/dev/fine/vdsat_slow) showed that a shorter channel lowers vdsat far more than a wider one at the same drain capacitance: at 6.8 uA/um vdsat is 0.188 V at l=0.5, 0.138 V at l=0.25 and 0.119 V at l=0.18, while gds at 0.3 V of drain-source voltage differs by under 30%. Short runs at slow and gain 15 (build/dev/fine/short_*_slow_g15) gave 0.175 V for w=133.2 l=0.18, 0.162 V for w=199.8 l=0.25 and 0.181 V for w=266.4 l=0.25. The first keeps the planned width and adds no drain or gate capacitance, so it was taken.

The short tails cost fine range. The reference diode sits at its gate-source voltage while the tails sit near 0.35 to 0.5 V, so the mirror reads about 11% low at slow (1.61 mA in both tails at gain 8 against 1.80 mA), and the range at tt fell from 28.6 to 23.9 MHz. The gain trim covers the current.

## 3. Results by corner

The table below gives attempt 2 at every corner and crossing. Level is the tank's mean, amplitude the differential peak, trough the level less half the amplitude, and steps are kHz a code between the codes named. Figures at gain 8 are the worst over codes 0, 1, 32, 33, 63 and 64, and gains 0 and 15 are read at code 0.

| corner | level | amplitude | trough | headroom at gain 0, 8, 15 | steps at 0, 32, 63 | mean steps 1 to 32, 33 to 63 | range | run folder |
|---|---|---|---|---|---|---|---|---|
| tt | 1.149 V | 0.704 V | 0.763 V | 0.466, 0.373, 0.306 V | 406, 373, 348 | 391, 356 | 23.9 MHz | build/dev/fine/ends_r2_tt |
| slow | 1.092 V | 0.591 V | 0.766 V | 0.349, 0.243, 0.173 V | 309, 319, 311 | 318, 318 | 20.4 MHz | build/dev/fine/ends_r2_slow |
| fast | 1.207 V | 0.802 V | 0.768 V | 0.580, 0.495, 0.430 V | 461, 410, 370 | 432, 387 | 26.2 MHz | build/dev/fine/ends_r2_fast |
| ss -40 °C 1.71 V | 1.093 V | 0.408 V | 0.871 V | 0.335, 0.275, 0.234 V | 289, 291, 280 | 290, 285 | 18.4 MHz | build/dev/fine/ends_r2_slow_cold |
| ff 125 °C 1.71 V | 1.090 V | 0.991 V | 0.557 V | 0.433, 0.286, 0.197 V | 461, 419, 393 | 435, 397 | 26.7 MHz | build/dev/fine/ends_r2_fast_hot |

Every step is positive at every corner and crossing. The level follows the source within 1 mV at every gain code.

## 4. Results with tap_reg

The ends testbench was then run with tap_reg and the LVT dco_core on transistors in place of the ideal source, and with the bias on n+ diffusion. The table below gives attempt 2 on that oscillator, with ct as its mean in the code-0 window at gain 8.

| corner | ct | level | amplitude | trough | headroom at gain 0, 8, 15 | steps at 0, 32, 63 | mean steps 1 to 32, 33 to 63 | range | run folder |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.155 V | 1.152 V | 0.730 V | 0.756 V | 0.525, 0.379, 0.240 V | 426, 358, 347 | 417, 367 | 25.1 MHz | build/dev/fine/ends_t1_tt |
| slow | 1.097 V | 1.094 V | 0.606 V | 0.764 V | 0.412, 0.251, 0.125 V | 256, 297, 305 | 324, 316 | 20.4 MHz | build/dev/fine/ends_t1_slow |
| ss -40 °C 1.71 V | 1.097 V | 1.095 V | 0.520 V | 0.813 V | 0.378, 0.278, 0.188 V | 285, 254, 255 | 296, 288 | 18.6 MHz | build/dev/fine/ends_t1_slow_cold |
| ff 125 °C 1.71 V | 1.102 V | 1.098 V | 0.846 V | 0.645 V | 0.541, 0.348, 0.187 V | 425, 451, 414 | 473, 405 | 28.1 MHz | build/dev/fine/ends_t1_fast_hot |

Every step is positive in every run. The gain windows do not read a settled tank. The gain code jumps from 8 to 0 and then from 0 to 15, and tap_reg takes several tens of nanoseconds to recover from the change in the pairs' current, so ct in the two windows was 1.211 and 1.074 V at tt, 1.158 and 1.028 V at slow and 1.176 and 1.007 V at ff 125 °C 1.71 V. The tails' headroom follows ct, so the figure at gain 15 is read in ct's dip and lies below the settled value, and the figure at gain 0 lies above it. A run that starts at gain 15 and reads code 0 from 65 ns, once ct has settled, gave 0.182 V at slow with ct at 1.098 V (build/dev/fine/settled_g15_slow). The 0.125 V of the ends testbench at slow is therefore the testbench's jump of 15 codes and not the tails. The ends testbench should hold each gain window until ct has settled, or move the gain in the steps that the sequencer uses, before its gain-15 figure can stand as the headroom.

## 5. Results with settled gain windows

The ends testbench now holds each gain code for 90 ns and reads the last 40 periods of the hold, ending 0.5 ns before the next change. The gain code still jumps from 8 to 0 and then from 0 to 15, as GAIN sets it. Code 0 at gain 8 is read the same way at the end of its first window. The run fails unless ct's mean in that window and in each gain window lies within 2 mV of its mean over the 10 ns just before it, and ct in each gain window lies within 5 mV of its level at gain 8. The fine pair, the array and the ports are unchanged. Pair A is at w=96 and tap_reg has its present reference filter, so both differ from the runs of section 4.

The first runs started the code steps at 80 ns. At ff 125 °C 1.71 V ct was still rising from the oscillator's start when code 0 was read, by 2.7 mV over 10 ns, and the check failed that run (build/dev/fine3/ends_s1_fast_hot). ct there pushes the tank by about 40 MHz/V, so the first step read 437 kHz in that run against 540 kHz once ct had settled. The first window now ends at 100 ns, and tt and ff 125 °C 1.71 V were run again. The other three corners keep their runs at 80 ns, measured by the present script with the deck they ran, and every one of them passed the check.

The table below gives ct's recovery in each run, with settling counted to within 2 mV of the final level after a moving mean over 8 ns (one reference period).

| corner | 8 to 0: peak, settling | 0 to 15: peak, settling | largest drift before a checked window | largest offset from gain 8 |
|---|---|---|---|---|
| tt | +56 mV, 60 ns | -94 mV, 57 ns | 0.27 mV | 0.72 mV |
| slow | +62 mV, 72 ns | -98 mV, 47 ns | 1.15 mV | 2.03 mV |
| fast | +48 mV, 46 ns | -80 mV, 45 ns | 0.04 mV | 0.26 mV |
| ss -40 °C 1.71 V | +35 mV, 52 ns | -60 mV, 50 ns | 0.23 mV | 0.41 mV |
| ff 125 °C 1.71 V | +73 mV, 70 ns | -119 mV, 65 ns | 0.49 mV | 2.92 mV |

The table below gives the figures in the same form as section 4. CPU is ngspice's analysis time on one thread.

| corner | ct | level | amplitude | trough | headroom at gain 0, 8, 15 | steps at 0, 32, 63 | mean steps 1 to 32, 33 to 63 | range | CPU | run folder |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.155 V | 1.153 V | 0.730 V | 0.757 V | 0.478, 0.379, 0.311 V | 457, 370, 360 | 432, 377 | 25.9 MHz | 17.2 min | build/dev/fine3/ends_s2_tt |
| slow | 1.097 V | 1.095 V | 0.612 V | 0.762 V | 0.362, 0.252, 0.183 V | 270, 294, 303 | 326, 317 | 20.5 MHz | 11.6 min | build/dev/fine3/ends_s1_slow |
| fast | 1.213 V | 1.210 V | 0.807 V | 0.774 V | 0.590, 0.502, 0.440 V | 567, 445, 409 | 509, 423 | 29.9 MHz | 21.0 min | build/dev/fine3/ends_s1_fast |
| ss -40 °C 1.71 V | 1.097 V | 1.095 V | 0.524 V | 0.811 V | 0.350, 0.279, 0.230 V | 288, 249, 252 | 295, 286 | 18.5 MHz | 12.9 min | build/dev/fine3/ends_s1_slow_cold |
| ff 125 °C 1.71 V | 1.103 V | 1.100 V | 0.836 V | 0.650 V | 0.477, 0.349, 0.269 V | 540, 466, 428 | 489, 415 | 29.1 MHz | 21.8 min | build/dev/fine3/ends_s2_fast_hot |

With the tank settled, every tail headroom is 0.15 V or more at every corner and crossing and at gain codes 0, 8 and 15. The smallest is 0.183 V at slow and gain 15, where section 4 read 0.125 V in ct's dip, and it agrees with the settled run of section 4 (0.182 V). The gain-0 figures fall from those of section 4 because ct no longer sits above its level there. Every measured step is positive, and the range at tt is 25.9 MHz. The tank's level sits 2 to 4 mV below ct at every gain code. No sizing was changed.

These figures are at gain 8, before GAIN's trim. At fast and ff 125 °C 1.71 V the first step is 567 and 540 kHz and the range 29.9 and 29.1 MHz, and at slow and ss -40 °C 1.71 V the range is 20.5 and 18.5 MHz. GAIN moves each of these into its window, and the fine bench at the gain code that GAIN picks is the check for the step row.

## 6. What was run and what was not

Sections 2 and 3 are from the schematic with an ideal source on ct, before tap_reg was on transistors, and with the bias on high-resistance poly, whose core and fine currents are lowest at ss -40 °C. Section 4 is from the schematic with tap_reg, the LVT dco_core and the n+ diffusion bias. Section 5 is from the schematic with the same cells and the present dco_core and tap_reg, at every corner and crossing, with tt and ff 125 °C 1.71 V run on the present testbench and slow, fast and ss -40 °C 1.71 V on its version with the first window at 80 ns. The fast corner was not run with the ends testbench of section 4. The stepped testbench (all codes) was not run, and no gain code other than 0, 8 and 15 was run. The headroom is a window mean. Within the cycle the drain-source voltage dips below the mean, and with the ideal source at slow and gain 15 the smallest instantaneous value of vds less vdsat was -0.01 V.
