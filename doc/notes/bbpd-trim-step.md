# bbpd strobe trim step

The first trim stage drove the trim node with a 2.5 um PMOS, and the bbpd testbench at tt gave 7 ps for each 2.6 fF unit (105 ps over the 4-bit range) instead of about 2 ps. The PMOS switching resistance was near 4 kohm, about four times the estimate taken from the NMOS switch table. The PMOS was widened to 10 um, and the input inverter to 1.0/2.0 um to keep the edge into it sharp.

With the fixed 30 fF load that now sets the replica length on the same node, the step is 1.7 to 1.8 ps at tt (26 ps over codes 0 to 15), 1.0 to 1.1 ps at fast (15 ps) and 2.6 to 2.8 ps at slow (41 ps), from the schematic. The range at fast is below the ±15 ps that was aimed for.
