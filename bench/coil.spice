* ==============================================================================
* coil.spice                differential coil fixture, 1 nH, Q 10
* ==============================================================================
* Centre-tapped spiral outside the IP: two coupled half windings with their
* series loss, and the oxide and substrate path at each port.  Ldiff =
* 2*Lhalf*(1+k) = 1.0 nH.  The series loss is set so that the whole fixture,
* substrate path included, has Q = 10 at 4.0 GHz (Rp about 251 ohm).

.subckt coil tankp tankn ct sub
L1      tankp  w1   0.3125n
R1      w1     ct   1.175
L2      w2     tankn 0.3125n
R2      ct     w2   1.175
K12     L1     L2   0.6

Cox1    tankp  s1   40f
Rsub1   s1     sub  500
Cox2    tankn  s2   40f
Rsub2   s2     sub  500
.ends coil
