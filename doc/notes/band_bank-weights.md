# band_bank: bits off their binary weight

The first bank built bits 0 to 2 from unit plates and bits 3 to 5 from 8-unit plates. Two faults showed in the band steps (dco bench with the fine pair stand-in, schematic).

The capacitance per unit rose from 7.6 fF for bit 0 to 8.8 fF for bit 5 at tt. Every bit carries the same two pull-downs, two pull-ups and switch-end overlaps whatever its size, and this fixed parasitic takes a larger share of a small bit in the open state. The step from band 31 to 32 was 15.9 MHz against a mean near 11 MHz.

The edge term of the MIM is a larger part of a small plate, so the unit plates and the 8-unit plates moved apart over the cap corners. The steps at the bit 3 and bit 4 transitions fell to 10.1 and 8.5 MHz at slow and rose to 14.4 MHz at fast.

Every bit is now built from unit plates, and the units of bits 0 to 4 are 7, 4.5, 3, 2 and 1% larger than the unit of bit 5. Twice that enlargement closed the band 31 to 32 step to zero, so half of the measured shortfall was kept. The steps at slow over bands 0 to 20 now lie between 12.2 and 14.4 MHz with no outlier. The smallest remaining steps are at the bit 5 transition (7.8 MHz at tt, 6.9 MHz at fast), which keeps the bank monotonic.
