# Loop bench on the tank at 1.15 V

## 1. Supply node

With the cells of the raised tank and the ct pin added to the top level, the loop bench's operating point left the IP without a supply: no current in Vdd, the bias' PMOS gates near 0 V, ct at 0.61 V, and the tank only ringing down after the kick (development run build/dev/me/tank_tt at tt, tuning deck). Every cell solved alone, with tap_reg holding ct at 1.156 V, and removing any group of cells from the top level did not mend it. Renaming the deck's supply node from vdd to vsupply did. The corner header defines a parameter named vdd, and the main branch's top level, one port shorter, never showed this. The loop bench now calls the node vsupply.

## 2. Stand-in fit (attempt 1 at the loop)

The tuning run on transistors at tt then found band 33 nearest 4.0 GHz, a 379 kHz fine step, 0.82 V amplitude and 15.9 mW, and lock code 30.7. The settling run's stand-ins did not fit it in 5 passes: amplitude, fine step and divider delay closed, but the frequency stayed 86 ppm low while cfix moved only 0.06 % between the last passes. tap_reg stays on transistors in the settling run, where the stand-in core draws no current through it, so ct, and the tank's capacitance through the pushing of ct, need not match the transistor run. The next attempt should read ct in both runs and give the stand-in core the core's DC current from ct. The loop was not run further.
