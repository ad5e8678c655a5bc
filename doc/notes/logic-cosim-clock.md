# Double clocking through adc_bridge

With the adc_bridge thresholds at 0.4 and 0.6 of vdd, the logic in d_cosim entered TRACK 100 ns early, and the fine code moved about 1/16 LSB a cycle where a gain of 1/4 had been written. The bridge reports x while the clock is between the thresholds, and Verilog counts both 0 to x and x to 1 as rising edges, so every clock edge clocked the logic twice and some register writes of the wrapper were lost. The bridge now has equal thresholds at vdd/2, after which the fine code moved 1/4 LSB a cycle as set.
