# Loop bench: injection ratio from steady states did not settle

The first loop bench measured beta from two steady states at +/-150 ppm about the free frequency, with the codes fixed. Each pulse also delays the tank by a fixed amount (about -5.5 MHz of pull at tt, doc/notes/injector-pull.md), so the tank sat 20 to 90 ps from the pulse centre, in the nonlinear part of the correction, and after 100 ns its phase before the pulse still moved by 20 to 50 ps over six cycles. Recentring the reference needs beta, which is what was being measured, and the bending of the crossings between pulses (the coupling capacitors relax over 2.5 ns) made the drift read from the crossings wrong.

beta is now taken in the closed loop, where the FTL has already taken up the pull: the fraction of the 20 ps reference phase step that each pulse removes, fitted over the cycles after the step. This is the continuous pulse train under a steady phase error that the injection fit needs. The pull itself is read from the fine code that the FTL settles at, against the free-running lock code. A short run with injection on gives only the delays to the pulse centre and to the strobe.
