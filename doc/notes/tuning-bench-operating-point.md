# Tuning benches: an .ic on the tank nodes railed tap_reg in mismatch samples

The first tuning decks started the tank with an .ic of 0.64·vdd ± 20 mV on tankp and tankn. During the operating point the coil then holds ct at 0.64·vdd through about 1.2 ohm, whatever tap_reg's own offset asks for. In three of the five mismatch samples of the fine bench at tt (sign-off run of the fine bench, schematic), tap_reg's amplifier railed in the operating point. Its gate sat at 0.99 to 1.07 V instead of about 1.16 V, and once the transient released the tank ct started at 1.39 to 1.61 V and took about 100 ns to come back to its target. GAIN's first pass counts within 30 ns of the start, so it read the fine range while the tank drifted by up to 8 MHz. It set codes 5 and 6 where the check then asked for 8 and 9. Two samples ended in GAIN's FAIL, and the third ran at gain 6 with a range of 23.3 MHz and a first step of 272 kHz. A .nodeset of ct at its target did not change the operating point.

The decks now start the tank with a charge pulse into it (as the loop bench does) and put no .ic on the tank nodes. Every run after the first sets an .ic on tap_reg's and the bias's nodes only, from the previous run's state. With that start the five samples at tt gave gain codes 7 and 8, ranges of 25.5 to 26.4 MHz and steps of 385.9 to 416.1 kHz (signoff sim of the fine bench, tt, five samples, schematic). The nominal corners moved by less than 2 kHz a step, and tt's first step from 404 to 398 kHz.

The chip itself starts tap_reg from its supply ramp, and SETTLE waits 1 us before GAIN. The rail in the operating point was not looked for in tap_reg's own testbench with mismatch, which was not run.
