# Loop bench: strobe trim aimed at the strobe edge, not at the sampler's decision

The loop bench placed the reference and chose the strobe trim so that div32r would rise together with the strobe at vdd/2. The StrongARM does not decide there. Its balance point, where one picosecond either way flips early, has div32r 42.0 ps after the strobe at tt (bbpd_meta, schematic, trim code 8), and the replica was sized for that: replica plus sampler delay meets the divider path at tt (doc/notes/bbpd-replica-length.md). The bench therefore read an offset of 44 to 47 ps where there was almost none, set the trim to its top code and moved the strobe 14 ps the wrong way.

The settling run at tt showed the result (bench/loop.py --corner tt, first version, schematic). div32r rose 35 to 46 ps after the strobe, early stayed at 1 for the whole 0.75 us, the fine code walked from 41 to 45 at 1/32 LSB a logic cycle and the phase error against the pulse centre crept up to 12.6 ps, so the run ended neither locked nor settled. The 1.2 us whole-loop run of the first loop used the same choice (trim 15, 34 ps reported as left over), so its lock verdict (5.8 ps, -7.2 ppm) does not show an equilibrium. That run was not repeated.

A first attempt lengthened the replica instead, by one delay unit with the fixed trim load cut from 30 to 7 fF (46.6 ps later at trim code 8, bbpd bench at tt). That made it worse: div32r then rose 6 to 13 ps after the strobe, still early, the code walked to 47 and the phase error to 17 ps. The replica change was taken back.

The bench now measures the sampler's balance point at the corner, by a 14-step bisection of the div32r edge in the circuit of the balance testbench, and aims div32r at the strobe plus that point. The trim takes up what the choice of tank cycle leaves, and what it cannot take up is printed as loop.strobe_offset_ps.
