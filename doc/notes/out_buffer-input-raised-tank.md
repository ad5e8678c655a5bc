# out_buffer input on the tank at 0.64 of vdd

## 1. Design

The output buffer is one resistor-loaded CML stage whose gates are coupled to the tank through two 250 fF cap_mim_m3_1 capacitors and held at 5/6 of vdd. The stage is the one of the 0.8 V trial (commit 8b8d747): a tail of 25 fingers (1.25 mA from 50 µA), input devices of 14 µm, 400 Ω loads of res_high_po, and a divider of six equal res_xhigh_po units feeding each gate through 68 kΩ. With tap_reg holding the coil's centre tap at 0.64 of vdd, the gates sit 0.33 V above the tank at 1.71 V and 0.37 V above it at 1.89 V, which keeps the tail and the pair at the operating point they had with the tank at vdd. Because the capacitors block the tank's level, the buffer does not depend on tap_reg's accuracy. The ports are unchanged.

The table lists the changes against the cell that took its gates from the tank at vdd.

| item | tank at vdd | tank at 0.64 of vdd |
|---|---|---|
| gate drive | tank | 250 fF MIM from the tank, gates at 5/6 of vdd |
| tail | 24 fingers, 1.2 mA | 25 fingers, 1.25 mA |
| input devices | nfet_01v8 w=12 l=0.15 nf=4 | w=14 l=0.15 nf=4 |
| tank node wire estimate | 1 fF | 6 fF (bottom plate and route) |

## 2. Results by corner

The output buffer testbench drives each tank node from a sine source through 10 Ω, about a common mode of 0.64 of vdd, and loads each output with 50 fF. The oscillator itself is not in the bench. Each corner runs 0.5 and 1.1 V differential peak, the ends of the oscillator's amplitude window, at 3.9, 4.0 and 4.1 GHz. The swing is the differential peak-to-peak output, the rise time is 20 to 80 % of it, and the current is vdd's mean over the last four periods. The first cut is the cell with its gates on the tank at vdd, run in its own testbench of that time at 0.5 and 1.0 V (build/dev/div/base_out_buffer_CORNER). Every figure is from the schematic with estimated wire loads, and the new stage's run folders are build/dev/div/out_buffer_CORNER.

The table gives the figures at 4.0 GHz, with the quiescent current and power from the operating point.

| corner | swing at 0.5 V | swing at 1.1 V | first cut at 0.5 / 1.0 V | output common mode at 0.5 / 1.1 V | current at rest / at 1.1 V | power at rest | rise at 0.5 / 1.1 V | tank load | tail at rest | gate crest at 1.1 V |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.900 V | 0.998 V | 0.881 / 0.956 V | 1.56 / 1.56 V | 1.21 / 1.23 mA | 2.17 mW | 41.6 / 32.3 ps | 27.0 fF | 0.54 V | 2.02 V |
| slow | 0.965 V | 1.121 V | 0.933 / 1.073 V | 1.43 / 1.42 V | 1.19 / 1.23 mA | 2.03 mW | 45.2 / 35.6 ps | 26.5 fF | 0.45 V | 1.95 V |
| fast | 0.794 V | 0.867 V | 0.779 / 0.834 V | 1.69 / 1.68 V | 1.20 / 1.22 mA | 2.27 mW | 37.0 / 29.3 ps | 27.3 fF | 0.65 V | 2.09 V |
| slow_cold | 0.990 V | 1.094 V | 0.976 / 1.049 V | 1.44 / 1.44 V | 1.20 / 1.24 mA | 2.05 mW | 41.2 / 33.3 ps | 27.7 fF | 0.42 V | 1.95 V |
| fast_hot | 0.791 V | 0.897 V | 0.777 / 0.858 V | 1.50 / 1.49 V | 1.19 / 1.22 mA | 2.03 mW | 42.2 / 31.7 ps | 26.2 fF | 0.54 V | 1.94 V |

At every corner and amplitude the stage swings at least as far as the first cut did, and over 3.9 to 4.1 GHz the swing stays within 1 % of the 4.0 GHz figure (0.788 V at the lowest, fast_hot at 4.1 GHz and 0.5 V). The duty cycle is 49.9 to 50.0 % in every run. Power stays within the 2.5 mW budget and the small-signal tank load within the 30 fF budget of the hodpulse datasheet, section 3. The swing is lowest at fast and fast_hot, where the load resistors are at their low corner. The gate crest reaches 2.09 V at fast with 1.1 V of tank amplitude, 0.2 V above vdd.

A run costs 6 to 8 s of CPU.
