# fine_pair: stepped bench too slow at 200 periods a code

The 128 kit varactors are behavioural charge models and cost about 20 us each per Newton iteration, five times a BSIM4 transistor. With the default sparse solver the matrix factor took as long again. At 2.5 ps steps and reltol 1e-5 the bench ran at about 20 s of CPU per simulated nanosecond, so 200 periods at each of 13 codes would have needed several hours a corner.

The stepped bench therefore uses KLU (factor time down from 37 s to 2 s in a 3 ns test), measures 40 periods a code after 5 ns of settling and steps through ten codes at tt, which took about an hour. Each code also prints the frequency over its last 20 periods. Between the two halves the settled windows agreed within 3 kHz, under 1% of a step. The corner bench covers four codes with 20 periods and reltol 1e-4 to stay short, so its steps are coarser.
