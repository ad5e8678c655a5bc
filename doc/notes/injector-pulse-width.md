# Injector pulse too wide

The first pulse generator took the delayed complement of the reference from a chain of three minimum inverters and gated it in a small three-input NAND that drove the switch directly. In the injection bench at tt the switch gate pulse was 210 to 320 ps wide, wider than half a tank period, and the tank amplitude fell from 0.83 V to 0.47 V during each pulse while the phase failed to settle.

The cause was the stage delay of the kit's inverters (35 to 55 ps a stage at tt) and a slow NAND pull-up into a large driver, which added about 100 ps to the falling edge of the pulse.

The delayed copy is now taken from ckb through two inverters, in parallel with the inverter that makes ck, so the pulse lasts about one stage plus its trim load. The NAND is a two-input gate balanced for its rising edge, and a three-stage taper of about 3 a stage drives the switch gate. The narrowest code gives 73 ps at the gate in the injection bench at tt. Pulses below about 60 ps at tt do not reach full swing through the taper, so a fixed base trim load is kept.
