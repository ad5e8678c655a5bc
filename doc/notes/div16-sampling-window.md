# div16 sampling window

Sampling the counter on clk4 failed. The counter bits settle one divide-by-2 flop, the d2 driver and one counter flop after a clk4 edge, which measured 330 ps at tt and 420 ps at the slow corner, so a retiming flop on clk4 (or on clk4 behind two inverters) caught some bits one period late and the phase code flickered by two counts.

Two replicas of the path were tried first. Stacked inverters copying the TSPC stages shrank the clock pulse at every stage until it vanished, and a chain of long-channel inverters was too slow to pass a 4 GHz clock.

The sampling flops (phase snapshot and div32r retiming) now run on clk4 behind six inverters (230 ps at tt and about 285 ps at slow and 4.1 GHz), which puts the sampling edge inside the settled window at every corner but slow_cold at 4.1 GHz. They read the counter from the dynamic stage-three nodes, which settle one inverter earlier, and phase8 samples d2 behind one inverter so that it moves with the counter bits. The note "div16 sampling chain at ss -40 °C and 4.1 GHz" describes the chain's sizes and its figures by corner.
