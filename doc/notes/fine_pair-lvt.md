# fine_pair: degenerated pair B with the tank near 0.7 V

## 1. Design tried

With the core's current fed into the coil's centre tap, the tank no longer rests at vdd but at the gate-source voltage of pair A. Pair B was moved to sky130_fd_pr__nfet_01v8_lvt so that its sources, and with them the split tails, keep headroom at that level. The best cell of the trial has pair B at w=140 l=0.15 (28 fingers, 6.4 uA/um, near weak inversion), tails of nfet_01v8 at w=296 l=0.25 (20 fingers of a 14.8 um reference, 3.4 uA/um, about 0.08 V of saturation voltage at tt) and the fixed MIM between the sources unchanged. The varactor array and its grading are unchanged. The ports are unchanged.

The cell was not committed, because the tt run below misses both the tail headroom and the fine step. The committed cell keeps the nfet_01v8 pair B sized for the tank at 1.8 V. The testbenches were committed: they connect the coil's centre tap to the ct port of the new dco_core, start from a 20 mV kick about the rest level, and print the tank common mode, the mean source levels, the tails' saturation voltage (BSIM4 vdsat, averaged over the window) and the headroom (source level minus that voltage, the lower of the two sides) for every code. The ends testbench now also steps through codes 32 and 33.

## 2. Results at tt

The table below compares the cells that were run at tt in the ends testbench with the committed dco_core, band 32 and gain code 8 (schematic). Cs(0) is the small-signal capacitance between the sources at code 0 with the sources at 0.2 V and the tank at 0.76 V, from a 4 GHz AC run of the cell alone. Before the change Cs(0) was 145 fF, and the fine steps at tt were 399 to 455 kHz with a 28.1 MHz range.

| pair B | tails | Cs(0) | common mode | source level | headroom | step at 0, 32, 63 | range | run folder |
|---|---|---|---|---|---|---|---|---|
| nfet_01v8 w=35 (committed) | w=66.6 l=0.5 | 159 fF | 0.70 V | 0.07 V | -0.12 V | -31, 0, 15 kHz | -0.28 MHz | build/dev/fine/ends_head_real_tt |
| lvt w=35 | w=66.6 l=0.5 | 159 fF | 0.69 V | 0.10 V | -0.09 V | -54, 0, 27 kHz | -0.27 MHz | build/dev/fine/ends_V0_tt |
| lvt w=70, no fixed MIM | w=266 l=0.5 | 192 fF | 0.68 V | 0.12 V | 0.01 V | -34, 15, 42 kHz | 1.02 MHz | build/dev/fine/ends_V1_tt |
| lvt w=140 | w=296 l=0.25 | 268 fF | 0.68 V | 0.14 V | 0.06 V | -18, 33, 73 kHz | 2.76 MHz | build/dev/fine/ends_B_real_tt |

The stepped testbench at tt with the last cell (build/dev/fine/stepped_B_real_tt) read steps of -18 kHz from code 0 to 1, 33 kHz from 32 to 33 and 87 kHz from 63 to 64, a range of 2.76 MHz, a source level of 0.14 to 0.15 V and a headroom of 0.057 to 0.072 V. The common mode in both testbenches was 0.68 to 0.70 V at tt, below the 0.76 V that the plan gives. Every cell therefore fails at tt: the headroom is under 0.15 V, the range is far below 1.5 band steps, and the first step is negative, so the array is not monotonic.

## 3. Results by corner

The table below gives the ends testbench with the w=140 cell at each corner and development crossing (schematic, committed dco_core, gain code 8). Headroom is the lowest over the six codes, which is at code 0 in every run.

| corner | common mode | amplitude | source level | tail vdsat | headroom | step at 0, 32, 63 | range | run folder |
|---|---|---|---|---|---|---|---|---|
| tt | 0.68 V | 0.81 V | 0.14 V | 0.080 V | 0.057 V | -18, 33, 73 kHz | 2.76 MHz | build/dev/fine/ends_B_real_tt |
| slow | 0.72 V | 0.72 V | 0.16 V | 0.109 V | 0.049 V | 355, 26, 81 kHz | 5.37 MHz | build/dev/fine/ends_B_real_slow |
| fast | 0.63 V | 0.93 V | 0.09 V | 0.061 V | 0.033 V | -73, -45, -17 kHz | -2.19 MHz | build/dev/fine/ends_B_real_fast |
| ss -40 °C 1.71 V | 0.76 V | 0.48 V | 0.13 V | 0.056 V | 0.074 V | 111, 134, 101 kHz | 7.30 MHz | build/dev/fine/ends_B_real_slow_cold |
| ff 125 °C 1.71 V | 0.70 V | 1.12 V | 0.13 V | 0.119 V | 0.010 V | -12, 12, 35 kHz | 1.49 MHz | build/dev/fine/ends_B_real_fast_hot |

The 355 kHz first step at slow is a testbench artefact: the code 1 window had not settled, and its last 20 periods read 300 kHz above all 40. At fast every step is negative, so the frequency rises with the code. The range is widest where the amplitude is lowest and the common mode highest (ss -40 °C), and it shrinks or reverses where the trough of the tank falls lowest (fast, with a 0.63 V common mode, and ff 125 °C, where the amplitude reached 1.12 V differential peak).

## 4. Varactor states

Each unit still switches between two clearly different capacitances. A 4 GHz AC run of unit 32 (w=2.11 l=0.35, source and drain on the fine line, well on vdd, schematic) gave 6.13 fF with the fine line at vdd and 1.08 fF with it at vss for a gate at 0.2 V at tt, against 5.79 and 1.26 fF at the former source level of 0.97 V. The difference rose from 4.53 to 5.05 fF, about 11%, and it moves by under 2% for gate levels between 0.1 and 0.3 V at every corner and crossing (4.91 to 5.14 fF). In the high state the channel now sits 1.5 V or more above the gate, well into inversion, and in the low state the gate sits above a channel at vss, so the device stays off. The well therefore stays on vdd and the fine lines still swing rail to rail. Runs are in build/dev/fine/varcv_CORNER.

## 5. Failure, cause and fix

Pair B leaves saturation, and the tuning collapses with it. While a device of pair B conducts, its drain is the opposite tank node near its trough, at the common mode minus the single-ended amplitude (0.68 - 0.41 = 0.27 V at tt), and its source follows the gate crest down by its gate-source voltage. Both pair B and its tail must fit below that trough. With 0.15 V of headroom above a tail saturation voltage of about 0.08 to 0.12 V, the source must sit at 0.23 to 0.27 V, which leaves pair B almost no drain-source voltage. Before the change the trough was at 1.41 V and the source at 0.97 V, so pair B kept about 0.44 V. A low-threshold pair B raises the source level but does not widen the space, and a wider pair B or wider tails only add capacitance to Cs(0) (268 fF for the w=140 cell against 145 fF before), which scales the step down further.

Development runs with an ideal centre-tap current (pair A w=45) support this. The w=70 cell gave a 4.4 MHz range at a 0.76 V common mode and 0.81 V differential peak, and 9.7 MHz at 0.78 V and 0.62 V (build/dev/fine/ends_V1_stdamp_tt and ends_V1_lowamp_tt). A cell with short tails at l=0.15 lost the range entirely (0.38 MHz, build/dev/fine/ends_D_tt), because the tails' output conductance shunts Cs.

No sizing of this cell meets the plan. The fix has to come from the tank or from the pair's topology. One of these is needed:
- the trough (common mode minus the single-ended amplitude) held at about 0.5 V or more at every corner, which needs a lower amplitude or a higher common mode than the switch's limit of 0.85 V at ss -40 °C allows at 0.8 V differential peak;
- pair B's drains coupled to the tank through capacitors and biased from their own loads, so that its drain level no longer follows the tank's common mode. This changes the architecture and needs the same review.

Development runs of the second fix point the same way. Pair B (lvt w=35) had its drains coupled to the tank through 1 pF MIM capacitors and loaded by kit resistors of about 670 ohm to vdd, and its gates coupled through 0.45 pF and held at 0.98 V through about 45 kohm, with the committed dco_core at tt. With tails of w=133 l=0.5 and the fixed MIM kept, the sources sat at 0.30 to 0.34 V, the headroom was 0.16 to 0.20 V, the steps were 269, 202 and 175 kHz at codes 0, 32 and 63, and the range was 9.5 MHz (build/dev/fine/ends_ac2_tt). Without the fixed MIM the range rose to 12.5 MHz with steps of 238 and 222 kHz at codes 32 and 63, but the first step turned negative (-23 kHz) and the headroom at code 0 fell to 0.14 V (build/dev/fine/ends_ac3_tt). At ff 125 °C a version with tails of w=66.6 l=0.5 tuned 11.3 MHz and stayed monotonic, but its tails had no headroom (-0.06 V) and the amplitude reached 1.25 V differential peak (build/dev/fine/ends_ac_fast_hot). The steps are still about half of the 440 kHz target, and the loads take pair B's current from vdd instead of the centre tap, which changes the current and the common mode that dco_core sets, so this variant was not carried into the cell.

A deep n-well pair B with its body on its own source was also tried. It raised the source level by about 25 mV in a short run, but its p-well junction adds about 52 fF to each source, and the development ends testbench stopped with a time step too small in the well diode at 0.45 ns.

## 6. What was run and what was not

Every figure above is from the schematic. The stepped testbench was run at tt only, and the ends testbench at the three corners and both crossings, all with the w=140 cell, which is not committed. The committed cell was run at tt only, in the ends testbench. The capacitively coupled pair was run in the ends testbench at tt and ff 125 °C only. No gain code other than 8 was run.
