# Loop bench: strobe offset left the FTL without an equilibrium

With the behavioural detector's replica at 250 ps and then 304 ps, div32r and the strobe differed by 54 ps and then by 107 ps once the tank was locked. A bang-bang FTL settles where div32r meets the strobe, and injection cannot move the tank that far (the static phase error it holds is the drift per cycle over beta, a few picoseconds a code), so early stayed at one value and the code walked to the end of its range.

The placement of the reference now chooses, among the 32 tank cycles of a reference period, the one that puts div32r nearest the strobe, and the strobe trim takes up what is left, in steps of about 2 ps. What the trim cannot reach is printed as loop.strobe_offset_ps. On the stand-ins, which have no trim, the replica is moved by the measured offset instead. On transistors the replica must therefore match the pulse and divider path to within the trim's range at every corner, which bbpd's first cut does at tt only (doc/notes/bbpd-replica-length.md).
