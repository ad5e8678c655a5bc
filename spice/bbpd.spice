* ==============================================================================
* bbpd.spice                strobe replica, StrongARM, SR latch, retiming flop
* ==============================================================================

* ------------------------------------------------------------------------------
* Replica delay unit
* ------------------------------------------------------------------------------
* Two FO2 inverters, about 65 ps at tt.  The replica length is set by the
* number of these units in bbpd.

.subckt bbpd_delay in out vdd vss
XN1    mid    in     vss    vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
+      ad=0.19  as=0.19  pd=1.88  ps=1.88              $ FO2 with the next unit
XP1    mid    in     vdd    vdd sky130_fd_pr__pfet_01v8 w=1.3  l=0.15
+      ad=0.38  as=0.38  pd=3.18  ps=3.18              $ 2 x NMOS for equal edges
XN2    out    mid    vss    vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
+      ad=0.19  as=0.19  pd=1.88  ps=1.88
XP2    out    mid    vdd    vdd sky130_fd_pr__pfet_01v8 w=1.3  l=0.15
+      ad=0.38  as=0.38  pd=3.18  ps=3.18
Cwmid  mid    vss    1f                                $ wire estimate
Cwout  out    vss    1f                                $ wire estimate
.ends bbpd_delay

* ------------------------------------------------------------------------------
* Trim capacitor unit
* ------------------------------------------------------------------------------
* The switch sits at the bottom plate, so its gate sees a full vdd and the
* plate is released cleanly when the bit is cleared.

.subckt bbpd_trim_unit node bit vdd vss
XC     node   plate  sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ 2.6 fF, about 2 ps on the trim node
XS     plate  bit    vss    vss sky130_fd_pr__nfet_01v8 w=0.6  l=0.15
+      ad=0.17  as=0.17  pd=1.78  ps=1.78              $ 1.3 kohm, 3 ps with the unit
.ends bbpd_trim_unit

* ------------------------------------------------------------------------------
* Bang-bang phase detector
* ------------------------------------------------------------------------------

.subckt bbpd ref_clk div32r trim0 trim1 trim2 trim3 early vdd vss

* input buffer
XNin   refb   ref_clk vss   vss sky130_fd_pr__nfet_01v8 w=1.0  l=0.15
+      ad=0.29  as=0.29  pd=2.58  ps=2.58              $ 5 fF on ref_clk
XPin   refb   ref_clk vdd   vdd sky130_fd_pr__pfet_01v8 w=2.0  l=0.15
+      ad=0.58  as=0.58  pd=4.58  ps=4.58              $ FO5 into the trim stage

* trim stage
* The strobe edge is the rising edge of xtrim, so the PMOS sets the trim step.
XNtr   xtrim  refb   vss    vss sky130_fd_pr__nfet_01v8 w=2.0  l=0.15
+      ad=0.58  as=0.58  pd=4.58  ps=4.58              $ falling edge, not trimmed
XPtr   xtrim  refb   vdd    vdd sky130_fd_pr__pfet_01v8 w=10.0 l=0.15 nf=2
+      ad=1.45  as=2.90  pd=10.6  ps=21.2              $ 2 ps a 2.6 fF unit at tt
XT0a   xtrim  trim0  vdd    vss bbpd_trim_unit
XT1a   xtrim  trim1  vdd    vss bbpd_trim_unit
XT1b   xtrim  trim1  vdd    vss bbpd_trim_unit
XT2a   xtrim  trim2  vdd    vss bbpd_trim_unit
XT2b   xtrim  trim2  vdd    vss bbpd_trim_unit
XT2c   xtrim  trim2  vdd    vss bbpd_trim_unit
XT2d   xtrim  trim2  vdd    vss bbpd_trim_unit
XT3a   xtrim  trim3  vdd    vss bbpd_trim_unit
XT3b   xtrim  trim3  vdd    vss bbpd_trim_unit
XT3c   xtrim  trim3  vdd    vss bbpd_trim_unit
XT3d   xtrim  trim3  vdd    vss bbpd_trim_unit
XT3e   xtrim  trim3  vdd    vss bbpd_trim_unit
XT3f   xtrim  trim3  vdd    vss bbpd_trim_unit
XT3g   xtrim  trim3  vdd    vss bbpd_trim_unit
XT3h   xtrim  trim3  vdd    vss bbpd_trim_unit
XCfix  xtrim  vss    sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6 $ 16 fF, puts the strobe on the loop's aim at tt with the native switch

* replica length
* Add or remove units here to move the strobe in steps of one unit delay.
XD1    xtrim  d1     vdd    vss bbpd_delay
XD2    d1     d2     vdd    vss bbpd_delay
XD3    d2     d3     vdd    vss bbpd_delay
XD4    d3     d4     vdd    vss bbpd_delay
XD5    d4     d5     vdd    vss bbpd_delay
XD6    d5     d6     vdd    vss bbpd_delay
XD7    d6     d7     vdd    vss bbpd_delay
XD8    d7     d8     vdd    vss bbpd_delay
XD9    d8     d9     vdd    vss bbpd_delay

* TSPC-like output stage
* Same devices as the divider's retiming flop taking a one: its output node is
* discharged through the clocked two-NMOS stack, then inverted into the load.
* The stack gate that holds the data is tied to vdd.
XPa    yrep   d9     vdd    vdd sky130_fd_pr__pfet_01v8 w=1.0  l=0.15
+      ad=0.29  as=0.29  pd=2.58  ps=2.58              $ as the flop's output pull-up
XNa1   yrep   d9     sa     vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
+      ad=0.19  as=0.10  pd=1.86  ps=0.93              $ as the flop's clocked device
XNa2   sa     vdd    vss    vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+      ad=0.12  as=0.24  pd=1.13  ps=2.26              $ as the flop's data device
XNb    strobe yrep   vss    vss sky130_fd_pr__nfet_01v8 w=3.0  l=0.15 nf=2
+      ad=0.44  as=0.87  pd=3.58  ps=7.16              $ sharp strobe edge, FO2 into 20 fF
XPb    strobe yrep   vdd    vdd sky130_fd_pr__pfet_01v8 w=6.0  l=0.15 nf=2
+      ad=0.87  as=1.74  pd=6.58  ps=13.2

* ------------------------------------------------------------------------------
* StrongARM sampler
* ------------------------------------------------------------------------------
* div32r is compared with a mid-rail reference.  Its own complement would cut
* off the other input device once div32r switches during evaluation, and the
* latch would then regenerate through one side only (about 190 ps at tt).

XRm1   vdd    vmid   vss    sky130_fd_pr__res_xhigh_po w=0.35 l=17.5 $ 100 kohm, 9 uA through the divider
XRm2   vmid   vss    vss    sky130_fd_pr__res_xhigh_po w=0.35 l=17.5 $ matched to XRm1
XCm    vss    vmid   vss    vss sky130_fd_pr__nfet_01v8 w=4.0  l=4.0
+      ad=1.16  as=1.16  pd=8.58  ps=8.58              $ 130 fF against kickback

XNck   tail   strobe vss    vss sky130_fd_pr__nfet_01v8 w=8.0  l=0.15 nf=2
+      ad=1.16  as=2.32  pd=8.58  ps=17.2              $ tail switch, 2.7x the pair
XNi1   x1     div32r tail   vss sky130_fd_pr__nfet_01v8_lvt w=3.0 l=0.15
+      ad=0.87  as=0.87  pd=6.58  ps=6.58              $ lvt for 0.3 V overdrive at mid-rail
XNi2   x2     vmid   tail   vss sky130_fd_pr__nfet_01v8_lvt w=3.0 l=0.15
+      ad=0.87  as=0.87  pd=6.58  ps=6.58
XNl1   o1     o2     x1     vss sky130_fd_pr__nfet_01v8 w=2.0  l=0.15
+      ad=0.58  as=0.58  pd=4.58  ps=4.58              $ regenerative pair
XNl2   o2     o1     x2     vss sky130_fd_pr__nfet_01v8 w=2.0  l=0.15
+      ad=0.58  as=0.58  pd=4.58  ps=4.58
XPl1   o1     o2     vdd    vdd sky130_fd_pr__pfet_01v8 w=2.0  l=0.15
+      ad=0.58  as=0.58  pd=4.58  ps=4.58
XPl2   o2     o1     vdd    vdd sky130_fd_pr__pfet_01v8 w=2.0  l=0.15
+      ad=0.58  as=0.58  pd=4.58  ps=4.58
XPr1   o1     strobe vdd    vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+      ad=0.24  as=0.24  pd=2.26  ps=2.26              $ reset
XPr2   o2     strobe vdd    vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+      ad=0.24  as=0.24  pd=2.26  ps=2.26
XPr3   x1     strobe vdd    vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+      ad=0.24  as=0.24  pd=2.26  ps=2.26              $ clears the pair drains to avoid memory
XPr4   x2     strobe vdd    vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+      ad=0.24  as=0.24  pd=2.26  ps=2.26

* ------------------------------------------------------------------------------
* SR latch
* ------------------------------------------------------------------------------
* o1 falls when div32r was high at the strobe, which sets q.

XNq1   q      o1     nq     vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+      ad=0.24  as=0.12  pd=2.26  ps=1.13
XNq2   nq     qb     vss    vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+      ad=0.12  as=0.24  pd=1.13  ps=2.26
XPq1   q      o1     vdd    vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+      ad=0.24  as=0.24  pd=2.26  ps=2.26
XPq2   q      qb     vdd    vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+      ad=0.24  as=0.24  pd=2.26  ps=2.26
XNqb1  qb     o2     nqb    vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+      ad=0.24  as=0.12  pd=2.26  ps=1.13
XNqb2  nqb    q      vss    vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+      ad=0.12  as=0.24  pd=1.13  ps=2.26
XPqb1  qb     o2     vdd    vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+      ad=0.24  as=0.24  pd=2.26  ps=2.26
XPqb2  qb     q      vdd    vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+      ad=0.24  as=0.24  pd=2.26  ps=2.26

* ------------------------------------------------------------------------------
* Retiming flop
* ------------------------------------------------------------------------------
* Clocked on the falling edge of ref_clk, so early changes half a reference
* period away from the rising edge of clk_logic.

XNc1   cb     refb   vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+      ad=0.12  as=0.12  pd=1.42  ps=1.42
XPc1   cb     refb   vdd    vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+      ad=0.24  as=0.24  pd=2.26  ps=2.26
XNc2   ck     cb     vss    vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
+      ad=0.19  as=0.19  pd=1.88  ps=1.88
XPc2   ck     cb     vdd    vdd sky130_fd_pr__pfet_01v8 w=1.3  l=0.15
+      ad=0.38  as=0.38  pd=3.18  ps=3.18

* master, open while ck is low
XNm1   q      cb     m1     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+      ad=0.12  as=0.12  pd=1.42  ps=1.42
XPm1   q      ck     m1     vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+      ad=0.12  as=0.12  pd=1.42  ps=1.42
XNm2   m2     m1     vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+      ad=0.12  as=0.12  pd=1.42  ps=1.42
XPm2   m2     m1     vdd    vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+      ad=0.24  as=0.24  pd=2.26  ps=2.26
XNm3   mf     m2     vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+      ad=0.12  as=0.12  pd=1.42  ps=1.42              $ keeper
XPm3   mf     m2     vdd    vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+      ad=0.12  as=0.12  pd=1.42  ps=1.42
XNm4   mf     ck     m1     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+      ad=0.12  as=0.12  pd=1.42  ps=1.42
XPm4   mf     cb     m1     vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+      ad=0.12  as=0.12  pd=1.42  ps=1.42

* slave, open while ck is high
XNs1   m2     ck     s1     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+      ad=0.12  as=0.12  pd=1.42  ps=1.42
XPs1   m2     cb     s1     vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+      ad=0.12  as=0.12  pd=1.42  ps=1.42
XNs2   early  s1     vss    vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
+      ad=0.19  as=0.19  pd=1.88  ps=1.88              $ drives the logic input and its wire
XPs2   early  s1     vdd    vdd sky130_fd_pr__pfet_01v8 w=1.3  l=0.15
+      ad=0.38  as=0.38  pd=3.18  ps=3.18
XNs3   sf     early  vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+      ad=0.12  as=0.12  pd=1.42  ps=1.42              $ keeper
XPs3   sf     early  vdd    vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+      ad=0.12  as=0.12  pd=1.42  ps=1.42
XNs4   sf     cb     s1     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+      ad=0.12  as=0.12  pd=1.42  ps=1.42
XPs4   sf     ck     s1     vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+      ad=0.12  as=0.12  pd=1.42  ps=1.42

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

Cwref  ref_clk vss   2f                                $ wire estimate
Cwrefb refb   vss    1f                                $ wire estimate
Cwtrim xtrim  vss    2f                                $ wire estimate
Cwy    yrep   vss    1f                                $ wire estimate
Cwstb  strobe vss    2f                                $ wire estimate
Cwdiv  div32r vss    2f                                $ wire estimate
Cwmid  vmid   vss    1f                                $ wire estimate
Cwo1   o1     vss    1f                                $ wire estimate
Cwo2   o2     vss    1f                                $ wire estimate
Cwq    q      vss    1f                                $ wire estimate
Cwqb   qb     vss    1f                                $ wire estimate
Cwck   ck     vss    1f                                $ wire estimate
Cwcb   cb     vss    1f                                $ wire estimate
Cwerl  early  vss    2f                                $ wire estimate

.ends bbpd
