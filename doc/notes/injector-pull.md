# Pulse pulls the tank frequency

The injection bench first set the reference to exactly fosc/32 plus and minus a small offset, with fosc taken with injection off. At tt with the wider width codes the tank never locked, and its phase kept drifting at about -0.03 rad a reference cycle in both runs.

While the switch is on, the coupling capacitance is added to the tank, so every pulse delays the tank phase by a fixed amount as well as correcting its error. In the injection bench at tt (schematic, stand-in oscillator) the pull equals a frequency offset of -5.5 MHz at width code 0 and -9.1 MHz at code 1. With fosc exactly 32 times the reference, the locked crossing therefore lags the pulse centre by 28 ps at code 0 and 66 ps at code 1.

The bench now measures the pull and recentres both runs on it until the mean phase error is within 0.15 rad of the pulse centre, in at most four attempts. In the loop the frequency-tracking loop absorbs the pull, so the fine code moves by the pull divided by the fine step (about 14 codes at code 0) when injection is switched on.
