# bbpd strobe replica length

The strobe replica was first built for 300 ps at tt. Once the injector, div2 and div16 netlists were in place, bbpd_path showed that the path the replica copies is much longer. With the netlists as they stood at the last run, the path at tt was 883 ps (schematic): 325 ps from ref_clk to the injector's pulse centre, 217 ps from the tank's rising crossing to clk4 and 342 ps from clk4 to div32r. An earlier div16 with a two-inverter clock gave 742 ps.

Matching the path only modulo one tank period would not track, because a replica 500 ps short moves by a different number of picoseconds over the corners. The replica is now nine delay units and a fixed 30 fF load on the trim node, so that the replica (841 ps at trim code 8) plus the sampler's own delay (42 ps) meets the path at tt within 1 ps.

Over the corners the replica does not track the path. The table gives the figures from bbpd_path and bbpd_meta (schematic, trim code 8).

| corner | path (ps) | replica (ps) | sampler delay (ps) | strobe minus path (ps) |
|---|---|---|---|---|
| fast | 702 | 644 | 22 | -35 |
| tt | 883 | 841 | 42 | 0 |
| slow | 1297 | 1125 | 77 | -95 |

Most of the slow error comes from div16, whose clk4-to-div32r delay grows from 342 ps at tt to 613 ps at slow (275 ps of clock chain and 337 ps through the retiming flop and its inverter), while inverter chains grow by about 1.33. The trim spans 15 ps at fast and 41 ps at slow, so neither corner can be calibrated. The replica must copy the divider's clock chain and retiming flop device for device, and the injector's gate path, once those netlists are frozen. bbpd_path reads clk4 to div32r only modulo one tank period, and the whole number of periods was taken from a stage-by-stage run through the div16 clock chain.

## Re-centring for the native switch

The native switch straight across the tank at 1.15 V moved the loop's aim. With the 54 fF fixed load the loop bench at tt found the strobe 27.2 to 36.2 ps late of it, beyond the 4-bit trim (doc/notes/loop-raised-tank.md, section 4). The fixed load is now a 2.6 by 2.6 um MIM capacitor, about 16 fF. The bbpd testbench at tt (schematic, build/dev/me/rep) gives the strobe at 819.8, 835.1 and 847.6 ps after ref_clk at trim codes 0, 8 and 15 with the 16 fF load, against 852.5, 865.7 and 877.1 ps with 54 fF. The corners were not run with the new load.
