# band_bank: open bits charged too slowly

When a bit opens, its switch turns off and its plate nodes, which the pull-downs held near 0 V while the bit was closed, charge through the MIM to vdd. The first bank did this with a pull-up of w = 0.42 um and l = 1 um on every plate, which runs as a current source of about 10 uA. The 16 units of bit 4 then ramped at about 28 mV/ns, and 58 ns after band 31 to band 32 the tank was still 13 MHz below its settled frequency and rising (tt, oscillator deck with the div2 input stand-in, schematic). The sequencer counts 64 ns after each band change, so BAND counted an unsettled tank. The same lag explains the 4.387 GHz that a stepped run read for band 0 at fine 0 at tt. A run that starts band 0 from the operating point, where the open plates sit at vdd, gives 4.411 GHz on the same bank (oscillator deck with div2, schematic).

The pull-ups now scale with the bit. Bits 2 to 5 use l = 0.15 um and widths of 0.42, 0.84, 1.68 and 3.36 um, about 35 kohm for each unit of plate at tt. Bits 0 and 1 use w = 0.42 um at l = 0.5 and 0.25 um. They are somewhat stronger for each unit, because with l = 1 um they lagged the larger bits through the first part of the ramp, and their loss is small. An open pull-up of resistance R loads its tank node with about (Cm/(Cm+Cp))²/R through the MIM. For the open bits 0 to 4 at band 32 this came to 0.26 mS against a tank loss of 5.0 mS at slow and cost 0.10 of start-up margin (margin bench, schematic). The switches were widened by half (80 ohm for bit 0 at tt) to win back loss in the closed bits. The unit plates went from 21.0 to 23.4 fF to reach 3.64 GHz, and the centring capacitor from 22.32 to 22.25 um. The unit enlargements of bits 0 to 4 were trimmed from the measured bit weights to 7, 2.3, 1, 0.4 and 0.1%.

The settling figures come from the oscillator deck with the div2 input stand-in (schematic), as the frequency in 1 ns windows against its mean 27.5 to 32.5 ns after the step. Ten nanoseconds after band 31 to 32 the tank is off by -66 kHz at tt, +104 kHz at slow and +42 kHz at fast, and 30 ns after it by 3 kHz or less. It stays within 100 kHz from 7.5 ns after the step at tt and fast and from 16.5 ns at slow. Band 15 to 16 and band 47 to 48 stay within 100 kHz from 11 ns after the step or earlier at every corner. The plates come within about 20 mV of their final voltage 9 ns after the step at tt, 10 ns at slow and 7 ns at fast. What remains later is the centre tap. The plates draw their charge through the coil from ct, which moves by up to 22 mV, and the tank follows ct by up to 0.4 MHz while tap_reg recovers over about 10 ns. A bit opened alone from band 63 needs the following wait to stay within 100 kHz, taken as the largest over tt, slow and fast.

| bit | 0 | 1 | 2 | 3 | 4 | 5 |
|---|---|---|---|---|---|---|
| wait (ns) | 3 | 4.5 | 6 | 11.5 | 15.5 | 26 |

The waits of bits 3 to 5 are set by ct, not by the plates. Bit 5 rings with ct at fast, +0.45 MHz at 8 ns and -0.12 MHz at 22 ns. After band 16 to 47 at tt a hump of 0.14 MHz peaks 20 ns after the step and decays by 30 ns. The tune bench settles about 2 ns after a band step, which is shorter than any of these waits.

With the real div2 on the tank and the gain code that GAIN picks (8 at tt, 11 at slow, 7 at fast), band 0 at fine 0 runs at 4.389, 4.174 and 4.621 GHz at tt, slow and fast, and band 63 at fine 63 at 3.631, 3.411 and 3.873 GHz (oscillator deck with div2, schematic). At slow the largest step among the bands whose fine range meets 3.90 to 4.10 GHz is 14.9 MHz, from band 4 to 5, and the fine range there is 25.2 to 26.3 MHz. At tt and gain 8 the 63 steps at fine 0 run from 9.04 MHz (band 61 to 62) to 15.01 MHz (band 2 to 3), between 0.96 and 1.03 of the f³ trend, and adjacent steps differ from each other by 4.1% at most once the trend is taken out. The step from band 31 to 32 is 11.6 MHz, against 6.0 MHz before. At band 32, fine 32 and gain 8 on the dco bench (schematic) the amplitude fell from 0.813 to 0.754 V at tt and from 0.684 to 0.641 V at slow, and the start-up margin went from 2.94 to 2.73 at tt and from 2.14 to 2.03 at slow.

All of these runs used the cells of the last commit. Most settling figures come from the bank before the last trim of bit 0, which moved one unit by 2.6%. The worst steps at slow and the single bits at fast were repeated on the final bank, and the worst steps agreed within 2 kHz. The crossings slow_cold and fast_hot and mismatch were not run on the new bank in these runs, and the band steps at fast were not measured here. The tune and fine benches' figures on this bank are in the datasheet. On this bank GAIN's check moved the code by two at slow with GAIN_RULE's offset at 6 (9 then 11), which the offset of 9 mends (design review, section on tuning).
