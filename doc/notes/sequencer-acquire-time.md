# Sequencer: ACQUIRE over its plan

The plan gives ACQUIRE 2.5 us, until early has turned 16 times and then a 64-cycle mean, and the cold start 15.6 us. Around the unit tests' start-up model (tests/logic/test_sequence.py) ACQUIRE takes 197 to 276 cycles (3.2 to 4.4 us), and the cold start 17.3 to 18.7 us over the cases that sweep the reference, the target across a band step and the divider's starting phase. That is within the specification's 20 us by 1.3 us at the worst.

The bang-bang loop without injection has a limit cycle whose period is four times its delay. A decision at a reference edge is taken by the synchroniser at the next logic edge and reaches the array two edges later, and the tank answers during the cycle after, so the delay is three to four logic cycles, early turns every 7 to 8 cycles, and 16 turns take 110 to 130 cycles before the mean. The pull-in after ALIGN, at most 500 ps at about 6 ps a logic cycle from the kick, adds up to about 80 cycles, by the divider's phase at the release.

GAIN (434 cycles against 400) and BAND (310 against 288) are a few percent over their plan from their settle, decision and arithmetic cycles. The turns that end ACQUIRE are a register field (ACQUIRE, bits 13:8), so fewer turns can be set if the model bench's cold start sweep at the corners shows the margin too small; 16 is kept as the plan gives it. The cold start row of the specification is judged by the model bench, which is not built yet.
