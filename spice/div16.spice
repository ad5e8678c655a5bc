* ==============================================================================
* div16.spice               Johnson divide-by-16, retiming and phase snapshot
* ==============================================================================

* ------------------------------------------------------------------------------
* TSPC flop, positive edge, inverted output
* ------------------------------------------------------------------------------
.subckt div16_flop clk d qb vdd vss
xp1     x      d      vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ stacked p-latch, 2x the n side
xp2     s1     clk    x    vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn1     s1     d      vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp3     s2     clk    vdd  vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86  $ precharge, small to keep clock load low
xn2     s2     s1     y    vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn3     y      clk    vss  vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
xp4     qb     s2     vdd  vdd sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives one inverter and a flop input
xn4     qb     clk    z    vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
xn5     z      s2     vss  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Cws1    s1     vss  0.5f   $ wire estimate
Cws2    s2     vss  0.5f   $ wire estimate
Cwqb    qb     vss  1f     $ wire estimate
.ends div16_flop

* ------------------------------------------------------------------------------
* TSPC flop with data gated by an active-low reset
* ------------------------------------------------------------------------------
* With rb low the first stage sees a zero, so the flop loads zero on every
* clock edge and qb stays high.
* A rising qb takes two stages after the clock, and it set the end of the
* counter's settling (138 ps after d2 at ss -40 C, against 65 ps for a falling
* qb), so the evaluate stack and the output pull-up are twice the snapshot
* flop's.
.subckt div16_flopr clk d rb qb vdd vss
xp1a    x      d      vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ NAND pull-up, 2x the n stack
xp1b    x      rb     vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp2     s1     clk    x    vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn1a    s1     d      w    vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86  $ 1.5x for the series stack
xn1b    w      rb     vss  vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
xp3     s2     clk    vdd  vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86  $ precharge, small to keep d2 load low
xn2     s2     s1     y    vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94  $ 2x, the counter settles sooner
xn3     y      clk    vss  vss sky130_fd_pr__nfet_01v8 w=1.28 l=0.15 ad=0.37 as=0.37 pd=3.14 ps=3.14
xp4     qb     s2     vdd  vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94  $ drives an inverter and two or three flop inputs
xn4     qb     clk    z    vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
xn5     z      s2     vss  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Cws1    s1     vss  0.5f   $ wire estimate
Cws2    s2     vss  0.5f   $ wire estimate
Cwqb    qb     vss  1f     $ wire estimate
.ends div16_flopr

.subckt div16 clk4 d2 ref_clk div32r phase0 phase1 phase2 phase3 phase4 phase5
+ phase6 phase7 phase8 rst vdd vss

* ------------------------------------------------------------------------------
* Reset release on ref_clk
* ------------------------------------------------------------------------------
* rb falls as soon as rst rises, and rises only after ref_clk has sampled rst
* low, so the count starts on a reference edge.
xrsync  ref_clk rst  rsq  vdd vss div16_flop
xrin    rstb   rst    vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, static path
xrip    rstb   rst    vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xrnp1   rn     rstb   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ NAND of rstb and the synced level
xrnp2   rn     rsq    vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xrnn1   rn     rstb   rnx  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xrnn2   rnx    rsq    vss  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xrbn    rb     rn     vss  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ FO4 into 12 fF of counter gates
xrbp    rb     rn     vdd  vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* ------------------------------------------------------------------------------
* Johnson counter on d2
* ------------------------------------------------------------------------------
* Stage zero takes the inverted output of stage seven, so the ring holds one
* run of ones and counts 16 states.
xj0     d2     jb7    rb   jb0  vdd vss div16_flopr
xj1     d2     j0     rb   jb1  vdd vss div16_flopr
xj2     d2     j1     rb   jb2  vdd vss div16_flopr
xj3     d2     j2     rb   jb3  vdd vss div16_flopr
xj4     d2     j3     rb   jb4  vdd vss div16_flopr
xj5     d2     j4     rb   jb5  vdd vss div16_flopr
xj6     d2     j5     rb   jb6  vdd vss div16_flopr
xj7     d2     j6     rb   jb7  vdd vss div16_flopr

xjn0    j0     jb0    vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ light load on the dynamic node
xjp0    j0     jb0    vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xjn1    j1     jb1    vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xjp1    j1     jb1    vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xjn2    j2     jb2    vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xjp2    j2     jb2    vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xjn3    j3     jb3    vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xjp3    j3     jb3    vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xjn4    j4     jb4    vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xjp4    j4     jb4    vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xjn5    j5     jb5    vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xjp5    j5     jb5    vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xjn6    j6     jb6    vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xjp6    j6     jb6    vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xjn7    j7     jb7    vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xjp7    j7     jb7    vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* ------------------------------------------------------------------------------
* Sampling clock
* ------------------------------------------------------------------------------
* The counter bits settle one divide-by-2 flop, the d2 driver and one counter
* flop after a clk4 edge, 280 to 420 ps between the corners, so no fixed point
* of the clk4 period is safe at every corner.  The sampling flops run on clk4
* delayed by six inverters (230 ps at tt), which scale with that path and keep
* the sampling edge inside the settled window.  From c2 on the chain tapers at
* a fan-out of 2, so that every stage swings rail to rail at ss -40 C and
* 4.1 GHz.  At a fan-out of 3.5 the clock pulse faded in c4 and c7.
xc1n    c1     clk4   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ light load on clk4, 0.2 um for 25 ps more at ss -40 C
xc1p    c1     clk4   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.20 ad=0.24 as=0.24 pd=2.26 ps=2.26
xc2n    c2     c1     vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc2p    c2     c1     vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.20 ad=0.24 as=0.24 pd=2.26 ps=2.26
xc3n    c3     c2     vss  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ FO2 taper
xc3p    c3     c2     vdd  vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xc4n    c4     c3     vss  vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xc4p    c4     c3     vdd  vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=2 ad=0.49 as=0.98 pd=3.94 ps=7.88
xc7n    c7     c4     vss  vss sky130_fd_pr__nfet_01v8 w=3.4  l=0.15 nf=2 ad=0.49 as=0.98 pd=3.98 ps=7.96
xc7p    c7     c4     vdd  vdd sky130_fd_pr__pfet_01v8 w=6.8  l=0.15 nf=2 ad=0.99 as=1.98 pd=7.38 ps=14.76
xc8n    clk4d  c7     vss  vss sky130_fd_pr__nfet_01v8 w=6.8  l=0.15 nf=2 ad=0.99 as=1.98 pd=7.38 ps=14.76  $ FO1.7 into about 35 fF of flop clocks and wire
xc8p    clk4d  c7     vdd  vdd sky130_fd_pr__pfet_01v8 w=13.6 l=0.15 nf=2 ad=1.97 as=3.94 pd=14.18 ps=28.36

* Inverted d2 for the parity bit.  A single inverter puts its edge just ahead
* of the counter bits, which change one flop stage after d2.  Behind three
* inverters it trailed them by 70 ps at ss -40 C, and phase8 missed the
* sampling edge at 4.1 GHz.
xe3n    d2rb   d2     vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ light load on d2
xe3p    d2rb   d2     vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* ------------------------------------------------------------------------------
* Retiming flop
* ------------------------------------------------------------------------------
xrt     clk4d  jb7    rtq  vdd vss div16_flop
xrtn    div32r rtq    vss  vss sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ FO4 into 10 fF of detector input
xrtp    div32r rtq    vdd  vdd sky130_fd_pr__pfet_01v8 w=2.0  l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Phase snapshot
* ------------------------------------------------------------------------------
xs0     clk4d  jb0    sq0  vdd vss div16_flop
xs1     clk4d  jb1    sq1  vdd vss div16_flop
xs2     clk4d  jb2    sq2  vdd vss div16_flop
xs3     clk4d  jb3    sq3  vdd vss div16_flop
xs4     clk4d  jb4    sq4  vdd vss div16_flop
xs5     clk4d  jb5    sq5  vdd vss div16_flop
xs6     clk4d  jb6    sq6  vdd vss div16_flop
xs7     clk4d  jb7    sq7  vdd vss div16_flop
xs8     clk4d  d2rb   sq8  vdd vss div16_flop

* Each snapshot flop holds the true bit on its inverted output, so two
* inverters follow it
xpa0n   sa0    sq0    vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ light load on the dynamic node
xpa0p   sa0    sq0    vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpa1n   sa1    sq1    vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpa1p   sa1    sq1    vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpa2n   sa2    sq2    vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpa2p   sa2    sq2    vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpa3n   sa3    sq3    vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpa3p   sa3    sq3    vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpa4n   sa4    sq4    vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpa4p   sa4    sq4    vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpa5n   sa5    sq5    vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpa5p   sa5    sq5    vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpa6n   sa6    sq6    vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpa6p   sa6    sq6    vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpa7n   sa7    sq7    vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpa7p   sa7    sq7    vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpa8n   sa8    sq8    vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpa8p   sa8    sq8    vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpb0n   phase0 sa0    vss  vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86  $ 5 fF of logic input and wire
xpb0p   phase0 sa0    vdd  vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.37 as=0.37 pd=3.14 ps=3.14
xpb1n   phase1 sa1    vss  vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
xpb1p   phase1 sa1    vdd  vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.37 as=0.37 pd=3.14 ps=3.14
xpb2n   phase2 sa2    vss  vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
xpb2p   phase2 sa2    vdd  vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.37 as=0.37 pd=3.14 ps=3.14
xpb3n   phase3 sa3    vss  vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
xpb3p   phase3 sa3    vdd  vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.37 as=0.37 pd=3.14 ps=3.14
xpb4n   phase4 sa4    vss  vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
xpb4p   phase4 sa4    vdd  vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.37 as=0.37 pd=3.14 ps=3.14
xpb5n   phase5 sa5    vss  vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
xpb5p   phase5 sa5    vdd  vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.37 as=0.37 pd=3.14 ps=3.14
xpb6n   phase6 sa6    vss  vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
xpb6p   phase6 sa6    vdd  vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.37 as=0.37 pd=3.14 ps=3.14
xpb7n   phase7 sa7    vss  vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
xpb7p   phase7 sa7    vdd  vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.37 as=0.37 pd=3.14 ps=3.14
xpb8n   phase8 sa8    vss  vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
xpb8p   phase8 sa8    vdd  vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.37 as=0.37 pd=3.14 ps=3.14

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------
Cwrb    rb     vss  3f   $ wire estimate
Cwrn    rn     vss  1f   $ wire estimate
Cwc3    c3     vss  1f   $ wire estimate
Cwc7    c7     vss  1f   $ wire estimate
Cwd2rb  d2rb   vss  1f   $ wire estimate
Cwclk4d clk4d  vss  6f   $ wire estimate
Cwj0    j0     vss  1f   $ wire estimate
Cwj1    j1     vss  1f   $ wire estimate
Cwj2    j2     vss  1f   $ wire estimate
Cwj3    j3     vss  1f   $ wire estimate
Cwj4    j4     vss  1f   $ wire estimate
Cwj5    j5     vss  1f   $ wire estimate
Cwj6    j6     vss  1f   $ wire estimate
Cwj7    j7     vss  1f   $ wire estimate
Cwjb7   jb7    vss  1f   $ wire estimate
Cwd2    d2     vss  4f   $ wire estimate
Cwdiv   div32r vss  2f   $ wire estimate
.ends div16
