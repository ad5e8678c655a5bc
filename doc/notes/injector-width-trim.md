# Injector width code fails the bandwidth range at one corner

With the narrowest width code set by a 1.05 um base trim load, the injection bench gave beta 0.48 at fast (13.5 MHz, above the specification's 12.5 MHz), 0.46 at tt and 0.37 at slow. The next code was already too weak at slow (beta 0.16, 3.2 MHz).

The pulse is about 1.5 times wider at slow than at fast, because it is made of gate delays, and beta falls by roughly 0.008 for every picosecond of pulse width near 70 to 90 ps at tt. The first trim step is also large (about 20 ps), because the tapered driver regenerates a pulse that is close to its minimum width.

The base trim load is now 1.15 um, which widens the narrowest pulse by about 6 ps at tt, so that width code 0 holds beta between 0.31 and 0.42 at the three corners in the injection bench. Codes 1 to 3 only weaken the injection, and a finer trim needs a pulse shaper whose width depends less on gate delay.
