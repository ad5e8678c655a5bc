* ==============================================================================
* dco_core.spice            NMOS cross-coupled core pair with its tail
* ==============================================================================

.subckt dco_core tankp tankn vss ib_core

* ------------------------------------------------------------------------------
* Cross-coupled pair A
* ------------------------------------------------------------------------------
XMA1   tankp  tankn  tail  vss  sky130_fd_pr__nfet_01v8  w=80 l=0.15 nf=16
+ ad=11.6 as=13 pd=84.6 ps=95.2         $ 1.65 mA each, gm/ID 11, 21 uA/um at tt
XMA2   tankn  tankp  tail  vss  sky130_fd_pr__nfet_01v8  w=80 l=0.15 nf=16
+ ad=11.6 as=13 pd=84.6 ps=95.2         $ matched to XMA1

* ------------------------------------------------------------------------------
* Tail mirror, 66 to 1
* ------------------------------------------------------------------------------
XMD    ib_core  ib_core  vss  vss  sky130_fd_pr__nfet_01v8  w=4 l=0.5 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58       $ 50 uA at gm/ID 8, 13.5 uA/um at l=0.5
XMT    tail  ib_core  vss  vss  sky130_fd_pr__nfet_01v8  w=264 l=0.5 nf=66
+ ad=38.3 as=39.4 pd=283.1 ps=291.7     $ 66 fingers of XMD, 3.3 mA, 0.25 V saturation

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------
Cwtp   tankp    vss  8f      $ wire estimate
Cwtn   tankn    vss  8f      $ wire estimate
Cwtl   tail     vss  15f     $ wire estimate
Cwib   ib_core  vss  5f      $ wire estimate
.ends dco_core
