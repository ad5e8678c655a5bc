* ==============================================================================
* div2.spice                tank receiver and TSPC divide-by-2
* ==============================================================================

.subckt div2 tankp tankn clk4 d2 ib_div vdd vss

* ------------------------------------------------------------------------------
* Bias mirror
* ------------------------------------------------------------------------------
xbn0    ib_div ib_div vss  vss sky130_fd_pr__nfet_01v8 w=5.0  l=0.5  ad=1.45 as=1.45 pd=10.6 ps=10.6  $ 10 uA/um at gm/ID 10, long for mirror match
xbn1    tail   ib_div vss  vss sky130_fd_pr__nfet_01v8 w=20.0 l=0.5  nf=4 ad=2.90 as=4.35 pd=23.2 ps=34.8  $ 4x the diode, 200 uA tail

* ------------------------------------------------------------------------------
* Tank coupling and gate bias
* ------------------------------------------------------------------------------
* The gates are coupled through MIM capacitors and returned to vdd, so the
* pair keeps its first operating point whatever level tap_reg holds.  Keep
* them at vdd.  With the gates at 3/4 of vdd the tail fell to 0.39 V at the
* slow corner and clk4's duty cycle moved with amplitude (0.52 at 0.5 V,
* 0.48 at 0.85 V), and the tank itself rests lower still (1.09 V at slow).
* The bottom plates face the tank.
xcin1   tankp  gp     sky130_fd_pr__cap_mim_m3_1 w=7.0 l=7.0  $ 100 fF, 10x the gate node, 0.9 of the tank swing
xcin2   tankn  gn     sky130_fd_pr__cap_mim_m3_1 w=7.0 l=7.0
xrg1    vdd    gp     vss sky130_fd_pr__res_xhigh_po w=0.35 l=6.0  $ 34 kohm, 30x the coupling reactance, settles in 4 ns
xrg2    vdd    gn     vss sky130_fd_pr__res_xhigh_po w=0.35 l=6.0

* ------------------------------------------------------------------------------
* CML input pair
* ------------------------------------------------------------------------------
xin1    cmln   gp     tail vss sky130_fd_pr__nfet_01v8 w=4.0  l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ 25 uA/um at gm/ID 10, fully switched by 0.5 V
xin2    cmlp   gn     tail vss sky130_fd_pr__nfet_01v8 w=4.0  l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xrl1    vdd    cmln   vss sky130_fd_pr__res_high_po w=0.69 l=6.8  $ 3.5 kohm, 0.7 V swing, pole near 6 GHz
xrl2    vdd    cmlp   vss sky130_fd_pr__res_high_po w=0.69 l=6.8

* ------------------------------------------------------------------------------
* Coupling to self-biased inverters
* ------------------------------------------------------------------------------
* Each inverter is held at its own threshold by a feedback resistor, so the
* next inverters of the same ratio see a swing centred on their threshold and
* the duty cycle does not depend on the CML common mode.  The cmlp side is a
* dummy that keeps the pair's two loads equal.
xcc1    cmln   acp    sky130_fd_pr__cap_mim_m3_1 w=4.0 l=4.0  $ 34 fF, 10x the inverter gate
xcc2    cmlp   acn    sky130_fd_pr__cap_mim_m3_1 w=4.0 l=4.0
xrf1    s1p    acp    vss sky130_fd_pr__res_xhigh_po w=0.35 l=15.0  $ about 100 kohm, high-pass corner near 100 MHz
xrf2    s1n    acn    vss sky130_fd_pr__res_xhigh_po w=0.35 l=15.0

xs1n1   s1p    acp    vss  vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.35 as=0.35 pd=2.98 ps=2.98  $ gain of 2 at 4 GHz, slow corner
xs1p1   s1p    acp    vdd  vdd sky130_fd_pr__pfet_01v8 w=2.4  l=0.15 ad=0.70 as=0.70 pd=5.38 ps=5.38  $ 2x for a mid-rail threshold
xs1n2   s1n    acn    vss  vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.35 as=0.35 pd=2.98 ps=2.98
xs1p2   s1n    acn    vdd  vdd sky130_fd_pr__pfet_01v8 w=2.4  l=0.15 ad=0.70 as=0.70 pd=5.38 ps=5.38

* ------------------------------------------------------------------------------
* Squaring chain and clock driver
* ------------------------------------------------------------------------------
* Fan-out of 2 to 3 a stage, because an FO4 stage takes over half of the
* 125 ps half period at the slow corner.
xs5n    s5     s1p    vss  vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.35 as=0.35 pd=2.98 ps=2.98  $ FO1 gain stage, same ratio as stage one
xs5p    s5     s1p    vdd  vdd sky130_fd_pr__pfet_01v8 w=2.4  l=0.15 ad=0.70 as=0.70 pd=5.38 ps=5.38
xs2n    s2     s5     vss  vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.35 as=0.35 pd=2.98 ps=2.98  $ same ratio as stage one
xs2p    s2     s5     vdd  vdd sky130_fd_pr__pfet_01v8 w=2.4  l=0.15 ad=0.70 as=0.70 pd=5.38 ps=5.38
xs3n    s3     s2     vss  vss sky130_fd_pr__nfet_01v8 w=3.0  l=0.15 nf=2 ad=0.44 as=0.87 pd=3.58 ps=7.16  $ FO2.5
xs3p    s3     s2     vdd  vdd sky130_fd_pr__pfet_01v8 w=6.0  l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.2
xs4n    clk4   s3     vss  vss sky130_fd_pr__nfet_01v8 w=6.0  l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.2  $ FO2 into 20 fF of clock load and wire
xs4p    clk4   s3     vdd  vdd sky130_fd_pr__pfet_01v8 w=12.0 l=0.15 nf=2 ad=1.74 as=3.48 pd=13.2 ps=26.3

* ------------------------------------------------------------------------------
* TSPC divide-by-2
* ------------------------------------------------------------------------------
* The flop's inverted output d2q is its own data, so it toggles on every
* rising edge of clk4.
xt1p1   t1x    d2q    vdd  vdd sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ stage one, p-latch, stacked pair 2x
xt1p2   t1     clk4   t1x  vdd sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt1n1   t1     d2q    vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xt2p1   t2     clk4   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ stage two, precharge
xt2n1   t2     t1     t2x  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xt2n2   t2x    clk4   vss  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xt3p1   d2q    t2     vdd  vdd sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58  $ stage three, evaluate, 1.5x for the output load
xt3n1   d2q    clk4   t3x  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xt3n2   t3x    t2     vss  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* ------------------------------------------------------------------------------
* d2 driver
* ------------------------------------------------------------------------------
* d2q rises one TSPC stage later than it falls, which leaves d2 at 40 % duty at
* the slow corner and closes the sampling window in div16.  The output NAND
* delays the falling edge of d2 by two inverters to even the duty cycle.
* The two delay inverters taper at fan-out 2, so that the delay stays short
* at the slow corner.  With minimum inverters d2z reached only 1.49 V at ss -40 C
* and d2 stayed between 1.0 and 1.7 V, and with d2y alone minimum d2 ran at
* 0.72 duty at the slow corner and its low level rose to 0.21 V at 4.1 GHz.
xd1n    d2x    d2q    vss  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ FO2 on the dynamic node
xd1p    d2x    d2q    vdd  vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xd3n    d2y    d2x    vss  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ duty delay, FO2 into the stage below
xd3p    d2y    d2x    vdd  vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xd4n    d2z    d2y    vss  vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94  $ 4x, FO2 into both NAND gates
xd4p    d2z    d2y    vdd  vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.30 ps=7.30
xd2p1   d2     d2x    vdd  vdd sky130_fd_pr__pfet_01v8 w=5.0  l=0.15 ad=1.45 as=1.45 pd=10.6 ps=10.6  $ NAND, FO3 into about 30 fF of counter clock
xd2p2   d2     d2z    vdd  vdd sky130_fd_pr__pfet_01v8 w=5.0  l=0.15 ad=1.45 as=1.45 pd=10.6 ps=10.6
xd2n1   d2     d2x    d2w  vss sky130_fd_pr__nfet_01v8 w=5.0  l=0.15 ad=1.45 as=1.45 pd=10.6 ps=10.6  $ 2x for the series stack
xd2n2   d2w    d2z    vss  vss sky130_fd_pr__nfet_01v8 w=5.0  l=0.15 ad=1.45 as=1.45 pd=10.6 ps=10.6

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------
Cwtail  tail   vss  2f   $ wire estimate
Cwinp   tankp  vss  4f   $ wire estimate, bottom plate and route
Cwinn   tankn  vss  4f   $ wire estimate, bottom plate and route
Cwgp    gp     vss  1f   $ wire estimate
Cwgn    gn     vss  1f   $ wire estimate
Cwcmln  cmln   vss  2f   $ wire estimate
Cwcmlp  cmlp   vss  2f   $ wire estimate
Cwacp   acp    vss  1f   $ wire estimate
Cwacn   acn    vss  1f   $ wire estimate
Cws1p   s1p    vss  1f   $ wire estimate
Cws1n   s1n    vss  1f   $ wire estimate
Cws5    s5     vss  1f   $ wire estimate
Cws2    s2     vss  1f   $ wire estimate
Cws3    s3     vss  1f   $ wire estimate
Cwclk4  clk4   vss  3f   $ wire estimate
Cwd2q   d2q    vss  1f   $ wire estimate
Cwd2x   d2x    vss  1f   $ wire estimate
Cwd2z   d2z    vss  1f   $ wire estimate
Cwd2    d2     vss  2f   $ wire estimate
.ends div2
