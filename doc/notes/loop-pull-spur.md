# Loop: the injection pulse's pull sets a -25 dBc reference spur

While the injector's switch is closed, its two 4.5 pF coupling capacitors sit in series across the tank, so the tank frequency drops for the length of the pulse and every pulse delays the tank by a fixed amount. In the closed loop at tt (real oscillator, ref_rx and injector; behavioural fine pair, dividers and detector, bench/loop.py --behavioural div2,div16,bbpd,out_buffer,fine_pair) the FTL took this up by raising the free frequency 6.8 MHz (17 fine codes), and the loop locked with a worst phase error of 1.6 ps. The tank now gains 13.6 ps on the reference between pulses and each pulse takes it back, a sawtooth that gives a reference spur of -25.4 dBc against the -40 dBc limit. The fine code settled at 3, near the bottom of its range.

The spur budget of the plan allowed 0.5 ps for pulse asymmetry and amplitude disturbance; the pull is about 25 times that. The injector must keep the tank capacitance the same while the switch is closed, for example with a matched capacitance that is disconnected for the length of the pulse, or with coupling capacitors small enough that the pull drops below about 1 ps a cycle while β holds. Until then the reference spur rows stay open. The loop bench now aims the band search at the pulled frequency, so that the fine code settles near the middle of its range.
