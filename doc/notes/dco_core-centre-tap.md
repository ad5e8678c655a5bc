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

XPS needs 0.15 to 0.27 V of saturation voltage and has 0.86 to 1.08 V across it at rest over the corners of section 2. It has 204 um² of gate and 118 um² of drain junction, and its drain loads only the common mode (about 0.15 pF of junction and 0.18 pF of overlap at tt). Pair A has 20.4 um² of gate. The wire estimates are 8 fF on each tank node, 25 fF on ct, 15 fF on the PMOS gate and 5 fF on ib_core.

In oscillation pair A conducts only near the crests, so the mean common mode falls 0.08 to 0.18 V below the rest level. At the zero crossings, where the injection switch acts, it is 5 to 30 mV above the mean. The width of pair A sets that level and also most of the start-up margin (section 3).

## 2. Results by corner

The table gives the dco testbench (band 32, fine 32, gain 8, stand-in loads of the other blocks) and the start-up margin from the margin testbench at each corner. The common mode is the mean of (tankp+tankn)/2 from 9 to 22 ns, and the crossing value is the mean over four zero crossings. The margin is the negative conductance of both pairs over the tank loss at the small-signal resonance, with the tank loss taken with ib_core and ib_fine shorted. The current is what dco_core draws from vdd, pair B's share included, and the power is that of dco_core and fine_pair without the bias block. The fine pair was the LVT pair B (w=140) with l=0.15 tails and no fixed source capacitor, as it then stood, before it was final.

| corner | CM mean (V) | CM at crossings (V) | CM at rest (V) | amplitude (V diff. peak) | frequency (GHz) | core current (mA) | power (mW) | margin | pair B source min. (V) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.679 | 0.706 | 0.820 | 0.862 | 3.805 | 5.28 | 9.51 | 2.25 | 0.012 |
| slow | 0.713 | 0.736 | 0.811 | 0.745 | 3.605 | 5.45 | 9.33 | 1.77 | 0.015 |
| fast | 0.628 | 0.657 | 0.805 | 0.999 | 4.007 | 5.44 | 10.29 | 3.52 | 0.006 |
| ss -40 °C 1.71 V | 0.757 | 0.775 | 0.845 | 0.514 | 3.620 | 3.38 | 5.79 | 1.80 | 0.027 |
| ff 125 °C 1.71 V | 0.712 | 0.717 | 0.796 | 1.178 | 3.955 | 7.79 | 13.32 | 2.56 | 0.014 |

Each row comes from build/dev/dco/dco_CORNER_w68 and build/dev/dco/dco_margin_CORNER_w68, which also hold the fine pair that was simulated. The schematic is spice/dco_core.spice. With the fine pair's previous state (l=0.25 tails of 296 um and the fixed source capacitor, build/dev/dco/snap/) the margin was 2.58 / 2.06 / 3.76 / 2.08 / 2.91 in the same order, the common mode was within 12 mV and the amplitude within 0.02 V of the table, and pair B's sources reached 0.020 to 0.073 V.

## 3. Width of pair A

The table gives the trade that sets the width, at 5.1 mA and with the earlier fine pair (build/dev/dco/lit/). The headroom is the mean common mode at ff 125 °C 1.71 V less pair B's gate-source voltage there (0.573 V at 0.9 mA with its source at 0.15 V, w=140, body on vss, from an operating point in build/dev/dco/pairb/).

| pair A width (um) | margin at slow | CM at tt (V) | CM at ff 125 °C (V) | pair B headroom there (V) |
|---|---|---|---|---|
| 44 | 1.85 | 0.741 | 0.785 | 0.212 |
| 52 | 1.91 | 0.711 | 0.746 | 0.173 |
| 60 | 1.98 | 0.689 | 0.722 | 0.149 |
| 62 | 2.00 | 0.684 | 0.717 | 0.144 |
| 68 | 2.06 | 0.671 | 0.703 | 0.130 |

The current cannot buy the margin instead, because the amplitude follows it and reaches 1.0 V at fast with 5.1 mA (1.05 V with 5.5 mA), while 8% more current raised the margin at slow by only 3% (2.02 to 2.09 at w=64). A longer channel (l=0.18, w=52) gave the same common mode and margin as l=0.15 at w=44. No width meets a margin of 2 at slow, 0.15 V of headroom for pair B at ff 125 °C and a common mode of about 0.76 V at tt at once. The width was set to 68 um so that the margin holds.

## 4. Failures and open points

The first cut used w=160, the width in the common-mode table of the known tool facts (section Found in the corners work), and ran at a mean common mode of 0.594 V at tt against a rest level of 0.788 V. That table gives operating points without oscillation, and the swing moves pair A into conduction near the crests only. The width was then chosen from transient runs.

The following points are still open:

- The common mode at tt is 0.68 V, below the 0.76 V target, for the reason given in section 3.
- Pair B's headroom at ff 125 °C is 0.139 V against 0.15 V with the table's gate-source voltage (0.712 V less 0.573 V). The lowest mean common mode is at fast (ff -40 °C 1.89 V, 0.628 V), not at ff 125 °C, because the core current there is 48% above tt and raises the level. At fast, pair B's gate-source voltage (0.651 V) is above the mean common mode, and in oscillation its sources reach 6 to 27 mV at every corner.
- The start-up margin at slow is 1.77 with the fine pair that was simulated and 2.06 with its previous state, so it depends on pair B's share and must be read again once the fine pair is final.
- The amplitude at ff 125 °C 1.71 V is 1.18 V, above 1.0 V. ib_core there is 75 uA against 51 uA at tt and 33 uA at ss -40 °C, so the core current spans 3.4 to 7.8 mA and the amplitude 0.51 to 1.18 V. That ratio is wider than the 2 to 1 of the window, so no mirror ratio fits both crossings. The previous core behaved the same way (0.53 V and 1.24 V at the two crossings, build/dev/dco/ref/). The bias block's temperature dependence must be reduced to close this.
- Band 32 runs at 3.805 GHz at tt against 3.952 GHz with the previous core and fine pair. The new core at w=40 with the previous fine pair ran at 3.953 GHz, so the shift comes mostly from the fine pair and partly from the width of pair A. The band bank's span must be checked again.
