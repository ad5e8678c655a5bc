* ==============================================================================
* dco_core.spice            behavioural stand-in: tanh negative conductance
* ==============================================================================
* Pair and tail as one limiting transconductor; the tank capacitance that the
* real devices bring sits here as a fixed capacitor.
.subckt dco_core tankp tankn vdd vss ib_core
.param itail=3.3m vlin=0.1 cfix=1.273p
Bneg   tankn tankp I = {itail}*tanh((v(tankp)-v(tankn))/{vlin})
Cfix   tankp tankn {cfix}
Rdc1   tankp vss 1meg
Rdc2   tankn vss 1meg
.ends dco_core
