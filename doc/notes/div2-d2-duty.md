# d2 duty cycle

d2 came out at about 40 % duty at the slow corner (rising 249 ps and falling 198 ps after clk4). In the TSPC divider the output node rises one stage later than it falls, and the buffers kept the difference. With unequal spacing of the two d2 edges, the delayed parity bit in div16 could not fit both of its edges into the sampling window, so phase8 missed every other count at the slow corner.

The last d2 buffer is now a NAND of d2x and d2x delayed by two minimum inverters, which delays only the falling edge of d2. The phase code then counted without error at tt, slow and fast.
