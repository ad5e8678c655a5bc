# bbpd sampler delay over corners

The StrongARM decides on div32r some time after the strobe's mid-rail crossing, because the tail must turn on and the pair drains must fall by a threshold before the latch regenerates. bbpd_meta puts this balance point 22.2 ps after the strobe at fast, 42.0 ps at tt and 77.0 ps at slow (schematic). With a 1.5/3 um strobe driver and a 6 um tail it was about 86 ps at slow, and the driver is now 3/6 um with an 8 um tail.

The divider path has no sampler in it, so the replica is made shorter than the path by the tt value. The remaining spread (-20 ps at fast, +35 ps at slow against tt) exceeds what the 4-bit trim spans at fast (15 ps in all), and it adds to the replica's own tracking error. A faster sampler, or one more trim bit, is needed before the corners can close.
