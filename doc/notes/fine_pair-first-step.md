# fine_pair: first step read low at tt

The stepped bench at tt read 341 kHz for the step from code 0 to code 1, against 425 to 453 kHz for every other step. Code 0 is measured straight after start-up, and its window was still settling: the differential amplitude was falling through the window and the frequency of its last 20 periods sat 45 kHz above the average of all 40. Every later window drifted by 3 kHz or less between the two halves. The step is therefore a bench artefact and not a short first unit.

A larger start-up kick does not help. The coil holds both tank nodes at vdd at DC, so a 1.0 V differential initial condition made the transient fail at its first step. The corner bench instead gives code 0 a longer start-up, and the stepped bench at tt needs the same before its first step counts.
