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
* pair conducts only near the crests.  The width trades that level against
* the start-up margin at slow: 8 um more lowers the level by about 20 mV and
* raises the margin by about 0.1.
XMA1   tankp  tankn  vss  vss  sky130_fd_pr__nfet_01v8  w=68 l=0.15 nf=8
+ ad=9.86 as=12.33 pd=70.3 ps=87.9      $ 1.65 mA each, 24 uA/um at rest, tt
XMA2   tankn  tankp  vss  vss  sky130_fd_pr__nfet_01v8  w=68 l=0.15 nf=8
+ ad=9.86 as=12.33 pd=70.3 ps=87.9      $ matched to XMA1

* ------------------------------------------------------------------------------
* Reference mirror, 2 to 1
* ------------------------------------------------------------------------------
XMD    ib_core  ib_core  vss  vss  sky130_fd_pr__nfet_01v8  w=4 l=0.5 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58       $ 50 uA at gm/ID 8, 13.5 uA/um at l=0.5
XMS    pgate  ib_core  vss  vss  sky130_fd_pr__nfet_01v8  w=8 l=0.5 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.2       $ two fingers of XMD, 100 uA

* ------------------------------------------------------------------------------
* Centre-tap source, 51 to 1
* ------------------------------------------------------------------------------
* XPS carries pair A and pair B together, 5.1 mA.  The amplitude follows this
* current and reaches 1.0 V at fast, so it is not raised for start-up margin,
* which the width of pair A gives more cheaply.  At gm/ID 8 XPS needs about
* 0.25 V across it, against 0.86 V left between a 1.71 V supply and a 0.85 V
* centre tap.  Its 118 um2 of drain junction (about 0.15 pF) and 0.18 pF of
* overlap load only the common mode, so the width is set by density alone.
XPD    pgate  pgate  vdd  vdd  sky130_fd_pr__pfet_01v8  w=16 l=0.25 nf=2
+ ad=2.32 as=4.64 pd=16.6 ps=33.2       $ 100 uA, 6.3 uA/um, gm/ID 8 at tt
XPS    ct     pgate  vdd  vdd  sky130_fd_pr__pfet_01v8  w=816 l=0.25 nf=102
+ ad=118.3 as=120.6 pd=845.6 ps=862.2   $ 102 fingers of 8 um, 5.1 mA

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------
Cwtp   tankp    vss  8f      $ wire estimate
Cwtn   tankn    vss  8f      $ wire estimate
Cwct   ct       vss  25f     $ wire estimate, source array to the tap pad
Cwpg   pgate    vss  15f     $ wire estimate
Cwib   ib_core  vss  5f      $ wire estimate
.ends dco_core
