# div2 input chain at the slow corner

The first input chain did not give a full CMOS clk4. A weak cross-coupled pair between the two squaring paths latched and held one path low, and once it was removed the inverters still lost swing at the slow corner (clk4 swung 0 to 0.9 V with a 0.5 V tank). The cause is gain: at 4 GHz an inverter with a fan-out of 2.5 or more has a small-signal gain below 1 at ss, 125 C and 1.71 V, so the chain attenuated instead of squaring.

The chain now has a second self-biased-ratio stage at fan-out 1, the CML load went from 2.5 to 3.5 kohm for a 0.7 V swing, and the driver tapers at fan-out 2 to 3 into clk4. The cmlp side keeps only a dummy self-biased inverter to load the pair evenly.
