* ==============================================================================
* dco_core.spice            LVT cross-coupled core pair with its tail
* ==============================================================================

.subckt dco_core tankp tankn vdd vss ib_core

* ------------------------------------------------------------------------------
* Cross-coupled pair A
* ------------------------------------------------------------------------------
* The tank rests at ct, held by tap_reg, so the tail node sits one gate-source
* voltage below it.  LVT lowers that voltage by about 0.1 V, which the tail
* keeps as headroom at slow, where ct is lowest.
* At w=80 the start-up margin at slow was 1.98; w=96 gives 2.10 and moves the
* tank down by 17 MHz.
XMA1   tankp  tankn  tail  vss  sky130_fd_pr__nfet_01v8_lvt  w=96 l=0.15 nf=16
+ ad=13.9 as=15.7 pd=100.6 ps=113.2     $ 1.65 mA each, 17 uA/um at tt
XMA2   tankn  tankp  tail  vss  sky130_fd_pr__nfet_01v8_lvt  w=96 l=0.15 nf=16
+ ad=13.9 as=15.7 pd=100.6 ps=113.2     $ matched to XMA1

* ------------------------------------------------------------------------------
* Tail mirror, 66 to 1
* ------------------------------------------------------------------------------
XMD    ib_core  ib_core  vss  vss  sky130_fd_pr__nfet_01v8  w=6 l=0.5 nf=1
+ ad=1.74 as=1.74 pd=12.58 ps=12.58     $ 50 uA at gm/ID 10, 8.3 uA/um at l=0.5
XMT    tail  ib_core  vss  vss  sky130_fd_pr__nfet_01v8  w=396 l=0.5 nf=66
+ ad=57.4 as=59.2 pd=415.1 ps=427.7     $ 66 fingers of XMD, 3.3 mA, 0.2 V saturation

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------
Cwtp   tankp    vss  8f      $ wire estimate
Cwtn   tankn    vss  8f      $ wire estimate
Cwtl   tail     vss  15f     $ wire estimate
Cwib   ib_core  vss  5f      $ wire estimate
.ends dco_core
