# dco_core: core current through the coil's centre tap

## 1. Design

Pair A is an nfet_01v8 cross-coupled pair (w=68, l=0.15, 8 fingers) with its sources on vss and no tail. A pfet_01v8 source (XPS, w=816, l=0.25, 102 fingers) feeds the whole core current from vdd into the coil's centre tap ct, so pair A and pair B both draw their current through the coil. The tank therefore rests at the gate-source voltage of pair A at the current that XPS leaves after pair B's tails. ib_core enters an NMOS diode (w=4, l=0.5) as before. A two-finger copy of it sinks 100 uA from a PMOS diode (w=16, l=0.25), and XPS repeats that diode 51 times, which gives 5.1 mA at 50 uA of ib_core (3.3 mA for pair A and 1.8 mA for pair B at tt).

The ports are listed in the table below.

| port | direction | function |
|---|---|---|
| tankp, tankn | inout | tank nodes, drains and gates of pair A |
| ct | out | coil's centre tap, fed by XPS |
| vdd, vss | supply | XPS and the PMOS diode on vdd, pair A and the mirror on vss |
| ib_core | in | 50 uA reference from the bias block |

XPS needs 0.15 to 0.27 V of saturation voltage and has 0.84 to 1.09 V across it at rest over the corners of section 2. It has 204 um² of gate and 118 um² of drain junction, and its drain loads only the common mode (about 0.15 pF of junction and 0.18 pF of overlap at tt). Pair A has 20.4 um² of gate. The wire estimates are 8 fF on each tank node, 25 fF on ct, 15 fF on the PMOS gate and 5 fF on ib_core.

In oscillation pair A conducts only near the crests, so the mean common mode falls 0.08 to 0.18 V below the rest level. At the zero crossings, where the injection switch acts, it is 10 to 40 mV above the mean. The width of pair A sets that level and also most of the start-up margin (section 3).

## 2. Results by corner

The table gives the dco testbench (band 32, fine 32, gain 8, stand-in loads of the other blocks) and the start-up margin from the margin testbench at each corner, with the committed fine pair (nfet_01v8 pair B, w=35). The common mode is the mean of (tankp+tankn)/2 from 9 to 22 ns, and the crossing value is the mean over four zero crossings. The margin is the negative conductance of both pairs over the tank loss at the small-signal resonance, with the tank loss taken with ib_core and ib_fine shorted. The current is what dco_core draws from vdd, pair B's share included, and the power is that of dco_core and fine_pair without the bias block.

| corner | CM mean (V) | CM at crossings (V) | CM at rest (V) | amplitude (V diff. peak) | frequency (GHz) | core current (mA) | power (mW) | margin | pair B source min. (V) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.688 | 0.720 | 0.844 | 0.934 | 3.918 | 5.27 | 9.49 | 2.44 | 0.020 |
| slow | 0.740 | 0.765 | 0.852 | 0.786 | 3.687 | 5.43 | 9.29 | 1.88 | 0.036 |
| fast | 0.636 | 0.675 | 0.814 | 1.079 | 4.166 | 5.43 | 10.27 | 3.70 | 0.009 |
| ss -40 °C 1.71 V | 0.772 | 0.790 | 0.865 | 0.533 | 3.692 | 3.37 | 5.77 | 1.93 | 0.016 |
| ff 125 °C 1.71 V | 0.744 | 0.761 | 0.829 | 1.270 | 4.126 | 7.73 | 13.22 | 2.73 | 0.035 |

Each row comes from build/dev/dco/final/dco_CORNER and build/dev/dco/final/dco_margin_CORNER, and the schematic is spice/dco_core.spice. The committed fine pair was sized for a tank at 1.8 V and does not work at this level (fine_pair: degenerated pair B with the tank near 0.7 V, section 5), so the width of pair A was set with the best LVT cell of that trial (pair B w=140, tails w=296 l=0.25). The table below gives the same testbenches with that cell (build/dev/dco/snap/).

| corner | CM mean (V) | CM at crossings (V) | amplitude (V diff. peak) | frequency (GHz) | core current (mA) | power (mW) | margin | pair B source min. (V) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.671 | 0.703 | 0.871 | 3.806 | 5.29 | 9.53 | 2.58 | 0.048 |
| slow | 0.709 | 0.737 | 0.764 | 3.602 | 5.46 | 9.34 | 2.06 | 0.069 |
| fast | 0.617 | 0.649 | 0.995 | 4.012 | 5.45 | 10.31 | 3.76 | 0.020 |
| ss -40 °C 1.71 V | 0.752 | 0.773 | 0.529 | 3.614 | 3.38 | 5.79 | 2.08 | 0.073 |
| ff 125 °C 1.71 V | 0.703 | 0.711 | 1.178 | 3.957 | 7.80 | 13.34 | 2.91 | 0.042 |

A third state of the fine pair, the same pair B with l=0.15 tails and no fixed source capacitor, gave a margin of 1.77 at slow and 1.80 at ss -40 °C (build/dev/dco/dco_CORNER_w68), so the margin at slow moves by 0.3 with pair B alone.

## 3. Width of pair A

The table gives the trade that sets the width, at 5.1 mA and with the LVT cell of section 2 (build/dev/dco/lit/). The headroom is the mean common mode at ff 125 °C 1.71 V less pair B's gate-source voltage there (0.573 V at 0.9 mA with its source at 0.15 V, w=140, body on vss, from an operating point in build/dev/dco/pairb/).

| pair A width (um) | margin at slow | CM at tt (V) | CM at ff 125 °C (V) | pair B headroom there (V) |
|---|---|---|---|---|
| 44 | 1.85 | 0.741 | 0.785 | 0.212 |
| 52 | 1.91 | 0.711 | 0.746 | 0.173 |
| 60 | 1.98 | 0.689 | 0.722 | 0.149 |
| 62 | 2.00 | 0.684 | 0.717 | 0.144 |
| 68 | 2.06 | 0.671 | 0.703 | 0.130 |

The current cannot buy the margin instead, because the amplitude follows it and reaches 1.0 V at fast with 5.1 mA (1.05 V with 5.5 mA), while 8% more current raised the margin at slow by only 3% (2.02 to 2.09 at w=64). No width meets a margin of 2 at slow, 0.15 V of headroom for pair B at ff 125 °C and a common mode of about 0.76 V at tt at once. The width was set to 68 um so that the margin holds.

## 4. Failures and open points

The first cut used w=160, the width in the common-mode table of the known tool facts (section Found in the corners work), and ran at a mean common mode of 0.594 V at tt against a rest level of 0.788 V. That table gives operating points without oscillation, and the swing moves pair A into conduction near the crests only. The width was then chosen from transient runs.

The following points are still open:

- The common mode at tt is 0.67 to 0.69 V, below the 0.76 V target, for the reason given in section 3.
- The start-up margin at slow is 1.88 with the committed fine pair and 2.06 with the LVT cell, so it depends on pair B's share and must be read again once the fine pair is redesigned.
- Pair B's headroom at ff 125 °C is 0.130 V against 0.15 V with the LVT cell (0.703 V less 0.573 V). The lowest mean common mode is at fast (ff -40 °C 1.89 V, 0.62 to 0.64 V), not at ff 125 °C, because the core current there is 47% above tt and raises the level. At fast, the LVT cell's gate-source voltage (0.651 V) is above the mean common mode, and in oscillation pair B's sources reach 9 to 73 mV at every corner with either cell.
- The amplitude at fast is 1.079 V with the committed fine pair, above 1.0 V, and 0.995 V with the LVT cell.
- The amplitude at ff 125 °C 1.71 V is 1.18 to 1.27 V, above 1.0 V. ib_core there is 74 uA against 51 uA at tt and 32 uA at ss -40 °C, so the core current spans 3.4 to 7.8 mA and the amplitude 0.53 to 1.27 V. That ratio is wider than the 2 to 1 of the window, so no mirror ratio fits both crossings. The previous core behaved the same way (0.53 V and 1.24 V at the two crossings, build/dev/dco/ref/). The bias block's temperature dependence must be reduced to close this.
- Band 32 runs at 3.918 GHz at tt with the committed fine pair and 3.806 GHz with the LVT cell, against 3.952 GHz with the previous core. The band bank's span must be checked again once the fine pair is final.

## 5. What was run and what was not

Every figure is from the schematic, at band 32, fine 32 and gain code 8, in the dco and margin testbenches at the three corners and both development crossings. Other band, fine and gain codes, mismatch samples, the fine pair, injector and divider testbenches with this cell, and the loop testbench were not run here. The loop testbench's top-level deck still lists the ports of hodpulse without ct and ties the coil's centre tap to vdd, and the behavioural stand-in of dco_core keeps the former ports, so neither matches this cell yet.
