# Injection ratio too low with small coupling capacitors

With 1 pF coupling capacitors and a 40 um switch, the injection bench at tt measured beta near 0.04, far below the 0.32 target.

The switch shorts the tank through the two coupling capacitors in series. When it closes, the tank shares its charge with that series capacitance, and the fraction of the phase error removed is close to Cs/(Ct + Cs), where Cs is half the coupling capacitance and Ct the tank's 1.58 pF differential. The pulse also adds Cs to the tank while it is on, which pulls the phase back, and a pulse wider than about 60 ps of on-time cancels most of the correction.

The coupling capacitors are now 4.5 pF each (Cs near 1.4 Ct) with a 120 um LVT switch, and the pulse is kept as narrow as the gates allow. The bias resistors are 555 ohm so that their time constant with the coupling capacitors stays at 2.5 ns. Their loss is about 1.1 kohm differential across the tank, which lowers its 250 ohm Rp by about 18 %, and the oscillator must carry that in its budget.
