* ==============================================================================
* dco_core.spice            NMOS core pair fed from the centre tap
* ==============================================================================

.subckt dco_core tankp tankn ct vdd vss ib_core

* ------------------------------------------------------------------------------
* Cross-coupled pair A
* ------------------------------------------------------------------------------
* The sources sit on vss, so the tank common mode is the gate-source voltage
* of this pair at what the centre-tap source leaves after pair B's tails.  In
* oscillation the mean falls about 0.16 V below the rest level, because the
* pair conducts only near the crests, so the width is set on the running
* level: 0.75 V at tt, where w=160 gives 0.59 V.
XMA1   tankp  tankn  vss  vss  sky130_fd_pr__nfet_01v8  w=44 l=0.15 nf=8
+ ad=6.38 as=7.98 pd=46.3 ps=57.9       $ 1.85 mA each, 42 uA/um at rest, tt
XMA2   tankn  tankp  vss  vss  sky130_fd_pr__nfet_01v8  w=44 l=0.15 nf=8
+ ad=6.38 as=7.98 pd=46.3 ps=57.9       $ matched to XMA1

* ------------------------------------------------------------------------------
* Reference mirror, 2 to 1
* ------------------------------------------------------------------------------
XMD    ib_core  ib_core  vss  vss  sky130_fd_pr__nfet_01v8  w=4 l=0.5 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58       $ 50 uA at gm/ID 8, 13.5 uA/um at l=0.5
XMS    pgate  ib_core  vss  vss  sky130_fd_pr__nfet_01v8  w=8 l=0.5 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.2       $ two fingers of XMD, 100 uA

* ------------------------------------------------------------------------------
* Centre-tap source, 55 to 1
* ------------------------------------------------------------------------------
* XPS carries pair A and pair B together, 5.5 mA.  At gm/ID 8 it needs about
* 0.25 V across it, against 0.86 V left between a 1.71 V supply and a 0.85 V
* centre tap.  Its 128 um2 of drain junction (about 0.2 pF) loads only the
* common mode, so the width is set by density alone.
XPD    pgate  pgate  vdd  vdd  sky130_fd_pr__pfet_01v8  w=16 l=0.25 nf=2
+ ad=2.32 as=4.64 pd=16.6 ps=33.2       $ 100 uA, 6.3 uA/um, gm/ID 8 at tt
XPS    ct     pgate  vdd  vdd  sky130_fd_pr__pfet_01v8  w=880 l=0.25 nf=110
+ ad=127.6 as=129.9 pd=911.9 ps=928.5   $ 110 fingers of 8 um, 5.5 mA

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------
Cwtp   tankp    vss  8f      $ wire estimate
Cwtn   tankn    vss  8f      $ wire estimate
Cwct   ct       vss  25f     $ wire estimate, source array to the tap pad
Cwpg   pgate    vss  15f     $ wire estimate
Cwib   ib_core  vss  5f      $ wire estimate
.ends dco_core
