# fine_pair: simulation cost of the two cells

The first cell used 128 sky130_fd_pr__cap_var_lvt varactors with 64 control inverters, and it made the whole-IP transient about four times slower than every other block together. The varactor is a behavioural charge model, and its load time per Newton iteration was several times that of a BSIM4 transistor. The cell now uses 128 PMOS devices and no inverters.

The cost was compared on the first 5 ns of the stepped testbench at tt (schematic, KLU, one thread, a MIM stand-in in place of band_bank), with only the cell changed. The table gives the rusage figures of both runs.

| cell | timepoints (accepted) | iterations | analysis time | load time | time per timepoint | load per iteration |
|---|---|---|---|---|---|---|
| cap_var_lvt with inverters | 7988 (5913) | 24286 | 164.0 s | 120.7 s | 20.5 ms | 4.97 ms |
| PMOS varactor pairs | 4987 (3748) | 15396 | 13.8 s | 9.4 s | 2.76 ms | 0.61 ms |

The PMOS cell costs 7.4 times less a timepoint and 8.2 times less a load, and it needs fewer timepoints, so a simulated nanosecond costs 11.9 times less. With band_bank and the present grading, the full stepped testbench (195 ns at tt, 225430 timepoints) took 682 s, or 3.02 ms a timepoint.
