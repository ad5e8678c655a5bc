# Loop bench: the whole transistor loop is four times slower than planned

The plan allowed about 1.1 s of CPU per simulated nanosecond for the whole IP (450 devices at 12 us each a time point). With the first cuts of all blocks the tuning deck of the loop bench took 15 s a nanosecond at tt. The 128 kit varactors of fine_pair are behavioural charge models that cost about 18 us each per Newton iteration, and the sparse solver's factorisation took a third of the time.

KLU cut the factorisation by a factor of ten, and fine_pair's units became PMOS varactors, which are ordinary BSIM4 devices (doc/notes/fine_pair-simulation-cost.md). The deck then costs about 4 to 5 s a nanosecond at tt while oscillating: 5.7 ms of device loading per Newton iteration for about 420 transistors and 3.4 iterations a time point at 5 ps steps (5 ns of the tuning deck, measured with rusage). Tighter or looser tolerances (reltol 2e-3, vntol 1e-5, abstol 1e-10) changed neither figure by more than 5 %. Swapping one block at a time for its stand-in showed no single block above a fifth of the load (div16 17 %, fine_pair 16 %, bbpd 9 %, band_bank 7 %).

The 1.2 us loop run with every block on transistors then took 5784 s of CPU at tt (109 minutes with the tuning, timing and alignment runs), over the 30 minutes a corner that the specification allows for it. The loop bench stays a make target (make loop) until the two-run scheme of the specification is built or the device count drops, and the lock rows stay open in signoff/pending.
