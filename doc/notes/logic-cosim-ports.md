# Co-simulation outputs wider than 32 bits

The first wrapper had one output vector of 83 bits. In ngspice the fine code read 4 or 5 with the preset at 32, and band and gain read 0. The Icarus shim of d_cosim passes each port as a single 32-bit VPI vector word, so bits beyond 32 are lost or land on the wrong nodes. The outputs are now four ports of at most 32 bits (band, fine[31:0], fine[63:32], the rest), declared in the order of one flat node list, so the instance's node list did not change. The cosim test deck checks the preset band, gain and width levels as well as the fine code.
