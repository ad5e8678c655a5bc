# Measurement: crossing interpolation and trend removal

The first tests held single periods of a 4.0 GHz sine, sampled at uneven steps of 1.5 to 8.5 ps, to 1 ppm and failed. Linear interpolation misplaces a zero crossing by a few femtoseconds at such steps, because of the cubic term of the sine, which is about 1e-5 of a period. The mean frequency does not suffer, since it depends only on the first and last crossing in the window, and it still reads 4.0 GHz within 1 ppm over 40 ns. Single periods are now tested to 1e-4. A bench that resolves a fine step must therefore compare mean frequencies over many periods and never single periods.

The spur tests first allowed 0.01 dB and failed by 0.014 dB. Removing the linear trend of the phase also removes a small part of the reference tone over a finite record (0.16% of its amplitude over 20 reference periods). The tests now allow 0.05 dB, which still catches a factor of 2 (6 dB) by a wide margin.
