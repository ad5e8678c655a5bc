# fine_pair: reflected capacitance far below the small-signal estimate

The first sizing took gm of pair B from the gm/ID tables (9 mS at gm/ID 10 and 0.9 mA a side) and put Cs(0) near 0.8 pF, so that 2ωCs would sit well above gm. With a 0.77 V differential peak at 4.0 GHz the pair switches hard, and a calibration run with a fixed MIM between the sources (schematic, tt, values 0.1, 0.2, 0.4 pF and open) showed a frequency shift of 6.4 MHz·pF / (Cs + 0.05 pF). That is an effective gm of about 3.6 mS, so the first sizing would have given a fine range near 5 MHz against the 21 to 30 MHz target.

The shift still follows 1/Cs closely down to Cs = 0.15 pF, which is what the grading needs, so the array was resized from the measured constant. Cs(0) is now about 0.15 pF and Cs(64) about 0.36 pF. Note that 2ωCs(0) is then only about twice the effective gm, and that the reflected capacitance scales with the inverse square of the tank amplitude, so the fine range moves with the amplitude that the core sets and with the gain code.
