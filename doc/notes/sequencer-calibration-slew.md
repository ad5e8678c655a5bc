# Sequencer: a calibration move read mid-slew

Strobe calibration first waited a fixed time after each trim move, the fast cycles of TRACK (32 at 1/4 LSB a cycle) and then 64 cycles at 1/32 LSB, before the 64-cycle mean that gives its reading. That slews about 10 LSB. In the unit test at β 0.45 with a 2 ps trim step and a 12 ps strobe offset (tests/logic/test_sequence.py, l17_calibration_measures_its_gain), the code settled 12.5 LSB above the ACQUIRE code at trim 8, and the first move of 4 codes took it 8.3 LSB further. The secant then set trim 2, which is right, but the code had to come back 21 LSB. The reading was taken at about 19 LSB while the code was still falling, so the secant aimed beyond trim 0, and calibration failed on an offset that the trim reaches.

The shift is larger than the plan's β·Δ/0.86 ps because the start-up model's detector sees the tank after the pulse, which gives β·Δ/(1 - β) over the phase of an LSB (12.5 LSB here against 6.8). The real detector sees the tank during the pulse, so its factor lies between the two.

Each move now keeps the fast gain for at least the fast cycles and until early has turned four times, which only happens once the code has reached its new level, then waits CALIBRATE's settle count (64 cycles) at TRACK's gain and reads. The timeout applies to the fast part. The same case now ends with a shift of -0.23 LSB after two moves, and the other three cases of that test end after one or two. The fixed 32 fast cycles at the start of TRACK were kept, as the plan gives them: in the same case TRACK locked after 153 cycles with 6.75 LSB of the 10 LSB covered after 32, and calibration takes up the rest.
