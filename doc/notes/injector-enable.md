# Injector: a mistimed pulse where injection is enabled

The injector's input gate was a NAND of ref_clk and inj_en. The logic runs on clk_logic, which the reference receiver toggles on each reference edge, so inj_en always changes just after a reference edge, while ref_clk is high. The NAND then fired a full pulse at the moment inj_en rose, about 1.7 ns after the edge, instead of at the next edge. In the transistor run of the loop bench at tt that pulse met the tank 21.7 ps from its crossing and delayed it by about 19 ps, one reference cycle before the first regular pulse, and the six steady cycles of the run reached 18.8 ps against the 12.5 ps window (bench/loop.py, schematic).

inj_en now passes through a latch that is open only while ref_clk is low (a clocked inverter, an inverter and a weak clocked keeper), so the gate sees it change only between edges. A testbench of ref_rx and the injector with inj_en rising and falling 160 ps after a reference edge (tt, schematic) gave pulses only 270 ps after the following edges, and the edge whose pulse was already under way when inj_en fell kept it. The pulse's timing from ref_clk is unchanged, because the ref_clk path through the gate is the same. The injector's own bench at tt gave the same figures after the change as before it: β 0.408 at width code 0, a 73.5 ps pulse and 0.31 mW for ref_rx and the injector (bench/injection_beta.py, stand-in oscillator).
