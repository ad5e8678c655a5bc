# Loop bench: start phase predicted from another run

The first loop bench predicted the tank's free-running crossings in the loop run from the tuning run, which had the same kick but other codes and no logic. On the behavioural stand-ins the tank reached the first pulse 92 ps from the lock position instead of 50 ps, nearer the falling crossing than the rising one, and the switch held the falling crossing. div32r then sat 70 to 100 ps ahead of the strobe, early stayed at 1 and the fine code ran away (28 to 34 in 1 us).

The loop run is now preceded by an alignment run of the same deck with the reference held low for 25 ns. Up to the reference start the two runs are the same simulation, so the crossings and div32r edges of the alignment run place the first reference edge exactly. The run now reaches its first pulse 54 to 60 ps from the lock position on the stand-ins.
