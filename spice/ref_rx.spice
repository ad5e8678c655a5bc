* ==============================================================================
* ref_rx.spice              reference receiver and TSPC logic clock divider
* ==============================================================================

.subckt ref_rx ref ref_clk clk_logic vdd vss

* ------------------------------------------------------------------------------
* Receiver
* ------------------------------------------------------------------------------
xrin1   rb    ref     vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ about 4 fF on the 50 ohm line
xrip1   rb    ref     vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2x for a mid-rail threshold
xrin2   ref_clk rb    vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ FO4 into about 60 fF of ref_clk load
xrip2   ref_clk rb    vdd vdd sky130_fd_pr__pfet_01v8 w=8.0 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2

* ------------------------------------------------------------------------------
* TSPC divide-by-2
* ------------------------------------------------------------------------------
* The flop output qb is fed back as its own data, so qb toggles on every
* rising edge of ref_clk. The stage-three glitch of this flop cannot show,
* because qb only discharges when it was already low.
xt1p1   t1x   qb      vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ stage one, p-latch
xt1p2   t1    ref_clk t1x vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt1n1   t1    qb      vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xt2p1   t2    ref_clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ stage two, precharge
xt2n1   t2    t1      t2x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xt2n2   t2x   ref_clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xt3p1   qb    t2      vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ stage three, evaluate
xt3n1   qb    ref_clk t3x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xt3n2   t3x   t2      vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* ------------------------------------------------------------------------------
* Logic clock buffer
* ------------------------------------------------------------------------------
xlbn1   lb    qb      vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ keeps the dynamic node lightly loaded
xlbp1   lb    qb      vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xlbn2   clk_logic lb  vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58  $ FO4 into 30 fF of clock tree
xlbp2   clk_logic lb  vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------
Cwrb    rb        vss  2f   $ wire estimate
Cwqb    qb        vss  1f   $ wire estimate
Cwlb    lb        vss  1f   $ wire estimate
Cwclk   clk_logic vss  4f   $ wire estimate
.ends ref_rx
