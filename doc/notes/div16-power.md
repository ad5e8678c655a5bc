# div16 power

div16 draws 1.9 mW at tt in the dividers testbench at 4.0 GHz, against a budget of 1.5 mW. Most of it is at 4 GHz: ten sampling flops (phase snapshot and div32r retiming), the delayed sampling clock with its driver, and phase8. The delayed sampling clock was added to keep the counter bits out of the sampling edge at every corner (see the sampling-window note), and it and its flops cost about 0.5 mW.

The budget is not met in this cut. Smaller clocked devices in the sampling flops and a lighter sampling-clock driver are the next steps, each to be checked at the slow corner, where the sampling window is narrowest.
