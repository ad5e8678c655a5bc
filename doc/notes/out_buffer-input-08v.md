# out_buffer input at the 0.8 V tank

## 1. Design

The output buffer is one resistor-loaded CML stage. Its gates used to sit on the tank, whose common mode was vdd. With the core's current fed into the coil's centre tap, the tank rests at pair A's gate-source voltage, about 0.76 V at tt and 0.69 to 0.85 V over the corners and crossings. At that level the pair's sources would sit near 0 V and the tail would have no headroom.

The gates are therefore coupled to the tank through two cap_mim_m3_1 capacitors of 250 fF and held at 5/6 of vdd by a divider of six equal res_xhigh_po units (about 34 kΩ each, 9 µA). Each gate takes the divider tap through 68 kΩ, which is 370 times the reactance of the coupling capacitor at 4 GHz, so the resistors add little loss to the tank. The bottom plates face the tank, and their capacitance is carried in the 6 fF wire estimate on each tank node. About 0.92 of the tank swing reaches the gates.

Two sizes changed to make up for that loss of swing. The tail mirror went from 24 to 25 fingers (1.25 mA from 50 µA), and each input device from 12 to 14 µm. The load resistors and the ports are unchanged.

The table lists the changes.

| item | before | now |
|---|---|---|
| gate drive | tank, at vdd | 250 fF MIM from the tank, gates at 5/6 of vdd |
| tail | 24 fingers, 1.2 mA | 25 fingers, 1.25 mA |
| input devices | nfet_01v8 w=12 l=0.15 nf=4 | w=14 l=0.15 nf=4 |
| tank node wire estimate | 1 fF | 6 fF (bottom plate and route) |

## 2. Results by corner

The output buffer testbench drives each tank node from a sine source through 10 Ω, with the common mode set by corner to the oscillator's mean common mode in the dco testbench (0.69 V at tt, 0.74 V at slow, 0.64 V at fast, 0.77 V at slow_cold and 0.74 V at fast_hot, with the committed fine pair, from the note "dco_core: core current through the coil's centre tap", section 2), and loads each output with 50 fF. The same runs with the working values used before those figures existed (0.76, 0.80, 0.73, 0.85 and 0.69 V) and with the oscillator's earlier figures (0.68, 0.71, 0.63, 0.76 and 0.71 V) gave the same figures to the digits shown, because the coupling capacitors block the common mode. The swing is the differential peak-to-peak voltage and the rise time is 20 to 80 % of it, both at 4.0 GHz. The tank load is the small-signal capacitance on one tank node at 4 GHz. Every figure is from the schematic with estimated wire loads, and the schematic is the one committed in e9e6c48.

The table gives the figures at 0.5 and 1.0 V differential peak, with the power at the quiescent point.

| corner | swing at 0.5 V | rise at 0.5 V | swing at 1.0 V | rise at 1.0 V | power | tank load | tail at rest | run folder |
|---|---|---|---|---|---|---|---|---|
| tt | 0.900 V | 41.6 ps | 0.986 V | 32.9 ps | 2.17 mW | 27.0 fF | 0.54 V | build/dev/div/out_buffer_tt |
| slow | 0.965 V | 45.2 ps | 1.107 V | 36.4 ps | 2.03 mW | 26.5 fF | 0.45 V | build/dev/div/out_buffer_slow |
| fast | 0.794 V | 37.0 ps | 0.856 V | 29.7 ps | 2.27 mW | 27.3 fF | 0.65 V | build/dev/div/out_buffer_fast |
| slow_cold | 0.990 V | 41.2 ps | 1.079 V | 33.7 ps | 2.05 mW | 27.7 fF | 0.42 V | build/dev/div/out_buffer_slow_cold |
| fast_hot | 0.791 V | 42.2 ps | 0.886 V | 32.4 ps | 2.03 mW | 26.2 fF | 0.54 V | build/dev/div/out_buffer_fast_hot |

The buffer stays within its 2.5 mW and 30 fF budgets (hodpulse datasheet, section 3) at every corner. The first cut gave 0.881 and 0.956 V, 42.3 ps and 2.13 mW at tt in the same testbench with the tank at vdd (build/dev/div/base_out_buffer_tt), and 0.933, 0.779, 0.976 and 0.777 V at 0.5 V at slow, fast, slow_cold and fast_hot, so the new stage swings at least as far everywhere. The swing still falls at fast and fast_hot, where the load resistors are at their low corner. Duty cycle stays within 49.9 to 50.0 % in every run.

## 3. Sizing runs

With the tail and the input devices kept at their first-cut sizes and 200 fF of coupling, the swing at 0.5 V fell to 0.852 V and the rise time grew to 42.9 ps at tt. A sweep over 24 to 26 tail fingers, 12 to 16 µm input devices and 200 to 300 fF of coupling (build/dev/div/sweep_buf, the first 22 of its 27 cases, since the last five ran on the final schematic) showed that the swing follows the tail current and the edge follows the input device's gm. 25 fingers, 14 µm and 250 fF restore both figures at tt, with 3 fF left of the tank load budget. Wider devices or larger capacitors gain little edge and take the load over 29 fF.
