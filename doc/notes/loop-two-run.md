# Loop bench: two runs in place of the 1.2 us transistor loop

The whole transistor loop costs about 96 minutes of CPU for 1.2 us at tt (doc/notes/loop-run-cost.md), over the 30 minutes a corner that sign-off allows. The loop bench therefore runs the two runs that the specification puts in its place, at every corner, and the 1.2 us run stays a make target (make loop).

## Runs at one corner

The bench first runs the transistor tuning deck of the whole top level (fixed codes, injection off) to find the band whose fine code 32 lies nearest the pulled lock frequency, with up to three bands. That run also gives the fine step, the tank amplitude and the place of div32r on the tank's grid, which is the divider's delay modulo one tank period.

The behavioural stand-ins of dco_core, fine_pair, band_bank, div2 and div16 (bench/behavioural/) are then fitted to it (bench/fitted.py). Each pass runs the same tuning deck on the mixed netlist at fine codes 16 and 48 and moves one parameter per figure by a Newton step: the fixed capacitance for the frequency, the unit capacitance for the fine step, both tail currents for the amplitude and div2's delay for the place of div32r. The fit stops within 20 ppm, 5 % and 3 ps, and fails the bench after five passes. The stand-in divider's bridges move div32r by up to one 5 ps time step, which sets the 3 ps. Where the transistor divider gives div32r no steady place (the slow corner, doc/notes/div-slow-4ghz.md), its delay is not fitted and the bench says so through loop.divider_coherence.

The settling run has the fitted stand-ins, bias, ref_rx, injector, bbpd and out_buffer on transistors and the logic in d_cosim. It starts in TRACK about 50 ps from lock with the fine code 4 LSB above the one that the pull measured in the first loop gives, runs 0.85 us with the lock count at 16 and judges lock over its last 50 reference cycles. The transistor run has every block on transistors and the logic in d_cosim, starts from the settled fine code (integer and fraction) and the settled trim, and places the reference so that the first pulse finds the tank where the settling run held it just before each pulse. It runs six reference cycles in lock, then a 20 ps later reference for six more. The six steady cycles must each hold 32 tank cycles and one div32r edge and stay within ±12.5 ps of the pulse centre, and the step must be seen with the right sign and corrected toward the settled error. The step's decay gives β. loop.locked is 1 only where both runs pass.

## Start of the transistor run

The reference is placed so that the first regular pulse, at the reference edge after the logic raises inj_en, finds the tank where the settling run held it just before each pulse. The edge of the first pulse is read from the injector's gate in the settling run, and the transistor run is placed by it. In the first version the injector fired one extra, mistimed pulse when inj_en rose (doc/notes/injector-enable.md), which moved the tank 12.7 ps from that place, and the steady cycles reached 19.9 ps.
