* ==============================================================================
* injector.spice            pulse generator and native tank switch
* ==============================================================================

.subckt injector ref_clk tankp tankn inj_en width0 width1 vdd vss

* ------------------------------------------------------------------------------
* Enable latch
* ------------------------------------------------------------------------------
* inj_en is taken only while ref_clk is low.  The logic changes it just after
* a reference edge, while ref_clk is high, and the input gate then fired a
* pulse at that moment instead of at the next edge.
xrbn    refb  ref_clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, latch clocks only
xrbp    refb  ref_clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xlp1    lp1   ref_clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.12 pd=2.26 ps=1.13  $ open while ref_clk is low
xlp2    enb   inj_en  lp1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.12 pd=2.26 ps=1.13
xln2    enb   inj_en  ln1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.06 pd=1.42 ps=0.71
xln1    ln1   refb    vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.12 pd=0.71 ps=1.42
xeon    enl   enb     vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xeop    enl   enb     vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xkp1    kp1   refb    vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3  ad=0.12 as=0.06 pd=1.42 ps=0.71  $ weak keeper, closed while ref_clk is high
xkp2    enb   enl     kp1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3  ad=0.12 as=0.06 pd=1.42 ps=0.71
xkn2    enb   enl     kn1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3  ad=0.12 as=0.06 pd=1.42 ps=0.71
xkn1    kn1   ref_clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3  ad=0.06 as=0.12 pd=0.71 ps=1.42

* ------------------------------------------------------------------------------
* Input gate
* ------------------------------------------------------------------------------
xenn1   ckb   ref_clk en1 vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=1.3   $ light load on ref_clk
xenn2   en1   enl     vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.15 as=0.29 pd=1.3 ps=2.58
xenp1   ckb   ref_clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenp2   ckb   enl     vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xckn    ck    ckb     vss vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ drives NAND and delay stage
xckp    ck    ckb     vdd vdd sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.2

* ------------------------------------------------------------------------------
* Width delay
* ------------------------------------------------------------------------------
* Two inverters from ckb give a delayed copy of it. The pulse lasts from the
* rise of ck to the fall of dly, about one stage plus the trim load on dl1.
xdln1   dl1   ckb     vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ small, so the trim load counts
xdlp1   dl1   ckb     vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xdln2   dly   dl1     vss vss sky130_fd_pr__nfet_01v8 w=2.0  l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ FO4 into the NAND, its fall ends the pulse
xdlp2   dly   dl1     vdd vdd sky130_fd_pr__pfet_01v8 w=4.0  l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------------------------
* Width trim loads
* ------------------------------------------------------------------------------
xcwb    vss   dl1     vss  vss sky130_fd_pr__nfet_01v8 w=1.15 l=0.5  ad=0.33 as=0.33 pd=2.88 ps=2.88    $ gate cap, base width for a full-swing pulse
xtw0    dl1   width0  tw0  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ ron well below the load reactance
xcw0    vss   tw0     vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3  ad=0.12 as=0.12 pd=1.42 ps=1.42    $ gate cap, one trim step
xtw1    dl1   width1  tw1  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xcw1    vss   tw1     vss  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3  ad=0.24 as=0.24 pd=2.26 ps=2.26    $ two trim steps

* ------------------------------------------------------------------------------
* Pulse gate and switch driver
* ------------------------------------------------------------------------------
xgn1    gb    ck      gm1 vss sky130_fd_pr__nfet_01v8 w=6.0 l=0.15 nf=2 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ two-stack, balanced to the pull-up
xgn2    gm1   dly     vss vss sky130_fd_pr__nfet_01v8 w=6.0 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.2
xgp1    gb    ck      vdd vdd sky130_fd_pr__pfet_01v8 w=8.0 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2  $ gb rise ends the pulse, keep it fast
xgp2    gb    dly     vdd vdd sky130_fd_pr__pfet_01v8 w=8.0 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
xd1n    p1    gb      vss vss sky130_fd_pr__nfet_01v8 w=6.0  l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.2   $ taper of about 3 a stage
xd1p    p1    gb      vdd vdd sky130_fd_pr__pfet_01v8 w=12   l=0.15 nf=4 ad=1.74 as=2.61 pd=13.7 ps=20.6
xd2n    p2    p1      vss vss sky130_fd_pr__nfet_01v8 w=16   l=0.15 nf=4 ad=2.32 as=3.48 pd=17.2 ps=27.4
xd2p    p2    p1      vdd vdd sky130_fd_pr__pfet_01v8 w=32   l=0.15 nf=8 ad=4.64 as=5.8  pd=34.3 ps=43.0
xdrn    gate  p2      vss vss sky130_fd_pr__nfet_01v8 w=40   l=0.15 nf=8 ad=5.8  as=7.25 pd=47.0 ps=58.8   $ fall ends the switch on-time
xdrp    gate  p2      vdd vdd sky130_fd_pr__pfet_01v8 w=80   l=0.15 nf=16 ad=11.6 as=13.1 pd=93 ps=105    $ fast edges, see below

* ------------------------------------------------------------------------------
* Tank switch
* ------------------------------------------------------------------------------
* The native device keeps its threshold near zero, so with ct at 0.64 of vdd
* the drive at the crossing follows vdd alone. It starts to conduct once its
* gate passes the tank's lower node, so the driver keeps fast edges to hold
* the on-time near the crossing.
xsw     tankp gate    tankn vss sky130_fd_pr__nfet_03v3_nvt w=63 l=0.5 nf=16 ad=9.14 as=10.3 pd=67.6 ps=76.1  $ beta near 0.21 at slow and 0.41 at fast, 47 ohm at tt

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------
Cwrefb  refb  vss  1f   $ wire estimate
Cwenb   enb   vss  1f   $ wire estimate
Cwenl   enl   vss  1f   $ wire estimate
Cwck    ck    vss  2f   $ wire estimate
Cwdl1   dl1   vss  1f   $ wire estimate
Cwdly   dly   vss  1f   $ wire estimate
Cwgb    gb    vss  2f   $ wire estimate
Cwp1    p1    vss  3f   $ wire estimate
Cwp2    p2    vss  6f   $ wire estimate
Cwgate  gate  vss  10f  $ wire estimate
.ends injector
