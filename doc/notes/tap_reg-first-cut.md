# tap_reg: first cut, results by corner and open points

tap_reg holds the coil's centre tap at 16/25 of vdd. A divider of 25 equal res_xhigh_po units feeds two RC sections (84 kΩ and 0.26 pF each) into an amplifier with an LVT NMOS input pair and an LVT PMOS mirror, which drives an LVT PMOS pass device (w = 1600, l = 0.5) from vdd into ct. A 1 pF MIM capacitor from the pass gate to ct splits the poles, so that the loop's second pole rests on the pass device's gm and not on the tails' load, and 50 pF of MIM decouples ct. The amplifier's 25 µA tail comes from the bias output ib_tap.

## 1. Results by corner

The table gives the tap_reg testbench (bench/tap_reg.py). ct and the pass margin come from the tones case at gain 8, and the pass margin at gain 15 from the events case. Settling is to within 2 mV of the final level, after a moving mean over one reference period, and is counted from the end of the supply ramp for the power-up. The peak is the largest deviation after an event and the overshoot the largest excursion past the final level on the other side. Each row comes from build/dev/core/final/tap_reg_CORNER.

| corner | ct (V) | target (V) | pass margin (V), gain 8 / 15 | power-up settle (ns) / overshoot (mV) | gain 0 to 15: peak (mV) / settle (ns) / overshoot (mV) | gain 15 to 0: peak / settle / overshoot | injection on: peak (mV) |
|---|---|---|---|---|---|---|---|
| tt | 1.156 | 1.152 | 0.426 / 0.413 | 340 / 0.2 | -91 / 57 / 2.8 | +98 / 57 / 10.6 | -0.6 |
| slow | 1.099 | 1.094 | 0.344 / 0.332 | 391 / 0.9 | -80 / 49 / 0.4 | +90 / 74 / 7.0 | +0.5 |
| fast | 1.213 | 1.210 | 0.494 / 0.482 | 258 / 0.0 | -93 / 42 / 8.4 | +95 / 45 / 13.1 | +0.5 |
| ss -40 °C 1.71 V | 1.097 | 1.094 | 0.463 / 0.456 | 391 / 0.9 | -56 / 31 / 1.1 | +60 / 52 / 5.0 | +0.3 |
| ff 125 °C 1.71 V | 1.103 | 1.094 | 0.293 / 0.279 | 258 / 0.1 | -108 / 56 / 2.2 | +122 / 67 / 11.7 | +0.5 |

With a 20 mV tone on vdd at 62.5 MHz and another at 125 MHz, and a 0.5 mA current tone into ct at 93.75 MHz for the pushing, the tones case gives the figures below. The deviation is the peak frequency deviation of the free-running tank at each tone and the sideband is each first sideband of that deviation.

| corner | ripple on ct at 62.5 / 125 MHz (mV) | deviation (kHz) | sideband (dBc) | pushing of ct (MHz/V) |
|---|---|---|---|---|
| tt | 6.4 / 4.2 | 613 / 744 | -46.2 / -50.5 | 44 |
| slow | 5.6 / 3.6 | 739 / 586 | -44.6 / -52.6 | 98 |
| fast | 7.4 / 4.7 | 441 / 852 | -49.1 / -49.3 | 15 |
| ss -40 °C 1.71 V | 7.7 / 4.9 | 1212 / 1100 | -40.3 / -47.1 | 85 |
| ff 125 °C 1.71 V | 5.5 / 3.7 | 245 / 405 | -54.1 / -55.8 | 40 |

## 2. Open points

- The deviation with the supply tones is mostly the tank's own dependence on vdd, not ct. At tt the ct ripple accounts for about 0.28 MHz of the 0.61 MHz, and at ss -40 °C 1.71 V for about 0.66 of 1.21 MHz. The fine pair's varactor wells and the band bank's switches sit on vdd.
- ct sits 2.6 to 4.7 mV above its target at four corners and 9.1 mV above at ff 125 °C 1.71 V, inside the 1.09 to 1.21 V window.
- The pushing of ct spreads from 15 MHz/V at fast to 98 MHz/V at slow.
- A full gain step moves ct by 56 to 122 mV for 31 to 74 ns.
- The testbench's injector is the cell of the main branch at width code 0. The tones case of slow ran with pair A at w = 80, before it was widened to 96; every other case and corner ran with the committed cells.
- Mismatch was not run, so the amplifier's offset is not in these figures.
