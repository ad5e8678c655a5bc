* ==============================================================================
* bias.spice                beta-multiplier reference with tail mirror outputs
* ==============================================================================

.subckt bias vdd vss ib_core ib_fine ib_buf ib_div ib_tap gain0 gain1 gain2 gain3

* ------------------------------------------------------------------------------
* Beta multiplier, 25 uA a branch
* ------------------------------------------------------------------------------
XM1    nb  nb  vss  vss  sky130_fd_pr__nfet_01v8  w=8 l=1 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.2       $ 3.1 uA/um, gm/ID 12 at tt
* A ratio of 16 rather than 4 runs XM2 deeper in weak inversion, which makes
* the current less sensitive to the resistor's sheet corner and to temperature.
* The corner spread fell from 1.41 to 1.36 to 1.
XM2    pb  nb  src  vss  sky130_fd_pr__nfet_01v8  w=128 l=1 nf=32
+ ad=18.6 as=19.7 pd=137 ps=146         $ 16 times XM1
* n+ diffusion rises with temperature about as fast as the mobility falls, so
* the current holds within 1.4 to 1 over the corners where high-resistance
* poly moved it 2.2 to 1.
XRS    src  vss  vss  sky130_fd_pr__res_generic_nd  w=1 l=44.1   $ about 5.2 kohm, sets 25 uA at tt
XM3    pb  pb  vdd  vdd  sky130_fd_pr__pfet_01v8  w=11.2 l=0.5 nf=7
+ ad=1.86 as=1.86 pd=15.1 ps=15.1       $ 7 units of 1.6 um, 2.3 uA/um at gm/ID 10
XM4    nb  pb  vdd  vdd  sky130_fd_pr__pfet_01v8  w=11.2 l=0.5 nf=7
+ ad=1.86 as=1.86 pd=15.1 ps=15.1       $ matched to XM3

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------
* The weak pull-up holds kick high while the reference is dead.  Once XM1
* conducts, XSN pulls kick low and XST turns off.
XSU    kick  vss  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=10
+ ad=0.122 as=0.122 pd=1.42 ps=1.42     $ under 1 uA
* XSN must release kick while nb is still low.  At ss -40 C a w=1 l=1 device
* held kick high with nb at 0.64 V, and XST then kept the multiplier at 6 uA.
XSN    kick  nb   vss  vss  sky130_fd_pr__nfet_01v8  w=4 l=0.5
+ ad=1.16 as=1.16 pd=8.58 ps=8.58       $ sinks several times the pull-up at run
XST    pb  kick  nb  vss  sky130_fd_pr__nfet_01v8  w=1 l=0.5
+ ad=0.29 as=0.29 pd=2.58 ps=2.58       $ pulls pb low and feeds nb when idle

* ------------------------------------------------------------------------------
* Reference outputs, 50 uA each, and 25 uA for tap_reg
* ------------------------------------------------------------------------------
XPC    ib_core  pb  vdd  vdd  sky130_fd_pr__pfet_01v8  w=22.4 l=0.5 nf=14
+ ad=3.25 as=3.71 pd=26.5 ps=30.2       $ 14 units
XPB    ib_buf   pb  vdd  vdd  sky130_fd_pr__pfet_01v8  w=22.4 l=0.5 nf=14
+ ad=3.25 as=3.71 pd=26.5 ps=30.2       $ 14 units
XPD    ib_div   pb  vdd  vdd  sky130_fd_pr__pfet_01v8  w=22.4 l=0.5 nf=14
+ ad=3.25 as=3.71 pd=26.5 ps=30.2       $ 14 units
XPT    ib_tap   pb  vdd  vdd  sky130_fd_pr__pfet_01v8  w=11.2 l=0.5 nf=7
+ ad=1.86 as=1.86 pd=15.1 ps=15.1       $ 7 units, tail of the tap amplifier

* ------------------------------------------------------------------------------
* Fine pair reference with gain trim
* ------------------------------------------------------------------------------
* ib_fine carries 6 + gain units of 3.57 uA, 50 uA at gain 8.  A unit is about
* 7% of the nominal current, close to 10% in gm squared at the fine pair.  The
* switches pass about 0.75 V with 1.71 V on the gate at slow, so they are
* low-Vt and sized for 4 uA/um to keep the trim PMOS in saturation.
XPF    ib_fine  pb  vdd  vdd  sky130_fd_pr__pfet_01v8  w=9.6 l=0.5 nf=6
+ ad=1.39 as=1.86 pd=11.3 ps=15.1       $ 6 units, fixed part
XPG0   trim0  pb  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.6 l=0.5 nf=1
+ ad=0.464 as=0.464 pd=3.78 ps=3.78     $ 1 unit
XPG1   trim1  pb  vdd  vdd  sky130_fd_pr__pfet_01v8  w=3.2 l=0.5 nf=2
+ ad=0.464 as=0.928 pd=3.78 ps=7.56     $ 2 units
XPG2   trim2  pb  vdd  vdd  sky130_fd_pr__pfet_01v8  w=6.4 l=0.5 nf=4
+ ad=0.928 as=1.39 pd=7.56 ps=11.3      $ 4 units
XPG3   trim3  pb  vdd  vdd  sky130_fd_pr__pfet_01v8  w=12.8 l=0.5 nf=8
+ ad=1.86 as=2.32 pd=15.1 ps=18.9       $ 8 units
XSG0   trim0  gain0  ib_fine  vss  sky130_fd_pr__nfet_01v8_lvt  w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58       $ low-Vt series switch, see above
XSG1   trim1  gain1  ib_fine  vss  sky130_fd_pr__nfet_01v8_lvt  w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58       $ series switch
XSG2   trim2  gain2  ib_fine  vss  sky130_fd_pr__nfet_01v8_lvt  w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58       $ series switch
XSG3   trim3  gain3  ib_fine  vss  sky130_fd_pr__nfet_01v8_lvt  w=8 l=0.15
+ ad=2.32 as=2.32 pd=16.6 ps=16.6       $ series switch

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------
Cwnb   nb       vss  10f     $ wire estimate, gate row of XM2
Cwpb   pb       vss  20f     $ wire estimate
Cwic   ib_core  vss  20f     $ wire estimate
Cwif   ib_fine  vss  20f     $ wire estimate
Cwib   ib_buf   vss  20f     $ wire estimate
Cwid   ib_div   vss  20f     $ wire estimate
Cwit   ib_tap   vss  20f     $ wire estimate
.ends bias
