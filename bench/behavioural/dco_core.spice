* ==============================================================================
* dco_core.spice            behavioural stand-in: tanh negative conductance
* ==============================================================================
* Pair and tail as one limiting transconductor; the tank capacitance that the
* real devices bring sits here as a fixed capacitor.
.subckt dco_core tankp tankn vdd vss ib_core
.param itail=3.3m vlin=0.1 cfix=1.273p idc=0
Bneg   tankn tankp I = {itail}*tanh((v(tankp)-v(tankn))/{vlin})
Cfix   tankp tankn {cfix}
* The supply current of the swapped cells, drawn from the tank so that
* tap_reg, which holds the coil's centre tap, carries its working current;
* without it ct rose 47 mV above its target.  The tanh keeps the operating
* point solvable before ct has risen.
Bdc1   tankp vss I = {idc/2}*tanh(max(v(tankp,vss),0)/0.2)
Bdc2   tankn vss I = {idc/2}*tanh(max(v(tankn,vss),0)/0.2)
Rdc1   tankp vss 1meg
Rdc2   tankn vss 1meg
.ends dco_core
