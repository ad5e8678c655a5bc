# bbpd StrongARM reference input

The first sampler compared div32r with its own complement from a small inverter. In bbpd_meta at tt, an offset of 1 ps from the balance point took 549 ps to resolve and 0.1 ps took 982 ps, a regeneration time constant near 190 ps, and the SR latch was still at mid-rail 1.5 ns after the strobe. Near the balance point div32r switches during evaluation, so the complement input falls to 0 V and cuts off its side of the input pair, and the latch then regenerates through one NMOS only.

The reference input is now a mid-rail divider of two 100 kohm xhigh_po resistors with a 130 fF MOS capacitor, so both input devices conduct throughout evaluation. With the original small devices (1.5 um pair, 2 um tail) the balance point moved to 131 ps after the strobe, because the reference side had only 0.2 V of overdrive. The pair is now lvt at 3 um with a 6 um tail and 2 um latch devices, which gave a balance point 47.6 ps after the strobe and a time constant of about 29 ps (bbpd_meta, tt, schematic).
