* ==============================================================================
* tap_reg.spice             regulator of the coil's centre tap at 0.64 vdd
* ==============================================================================

.subckt tap_reg ct vdd vss ib_tap

* ------------------------------------------------------------------------------
* Divider, 16 of 25 units
* ------------------------------------------------------------------------------
* 25 equal units of 14.5 kohm (5 uA) set the ratio 16/25 = 0.64, so the
* process and temperature of the poly cancel.
XRT0   vdd   dt1   vss  sky130_fd_pr__res_xhigh_po  w=0.35 l=2
XRT1   dt1   dt2   vss  sky130_fd_pr__res_xhigh_po  w=0.35 l=2
XRT2   dt2   dt3   vss  sky130_fd_pr__res_xhigh_po  w=0.35 l=2
XRT3   dt3   dt4   vss  sky130_fd_pr__res_xhigh_po  w=0.35 l=2
XRT4   dt4   dt5   vss  sky130_fd_pr__res_xhigh_po  w=0.35 l=2
XRT5   dt5   dt6   vss  sky130_fd_pr__res_xhigh_po  w=0.35 l=2
XRT6   dt6   dt7   vss  sky130_fd_pr__res_xhigh_po  w=0.35 l=2
XRT7   dt7   dt8   vss  sky130_fd_pr__res_xhigh_po  w=0.35 l=2
XRT8   dt8   div   vss  sky130_fd_pr__res_xhigh_po  w=0.35 l=2
XRB0   div   db1   vss  sky130_fd_pr__res_xhigh_po  w=0.35 l=2
XRB1   db1   db2   vss  sky130_fd_pr__res_xhigh_po  w=0.35 l=2
XRB2   db2   db3   vss  sky130_fd_pr__res_xhigh_po  w=0.35 l=2
XRB3   db3   db4   vss  sky130_fd_pr__res_xhigh_po  w=0.35 l=2
XRB4   db4   db5   vss  sky130_fd_pr__res_xhigh_po  w=0.35 l=2
XRB5   db5   db6   vss  sky130_fd_pr__res_xhigh_po  w=0.35 l=2
XRB6   db6   db7   vss  sky130_fd_pr__res_xhigh_po  w=0.35 l=2
XRB7   db7   db8   vss  sky130_fd_pr__res_xhigh_po  w=0.35 l=2
XRB8   db8   db9   vss  sky130_fd_pr__res_xhigh_po  w=0.35 l=2
XRB9   db9   db10  vss  sky130_fd_pr__res_xhigh_po  w=0.35 l=2
XRB10  db10  db11  vss  sky130_fd_pr__res_xhigh_po  w=0.35 l=2
XRB11  db11  db12  vss  sky130_fd_pr__res_xhigh_po  w=0.35 l=2
XRB12  db12  db13  vss  sky130_fd_pr__res_xhigh_po  w=0.35 l=2
XRB13  db13  db14  vss  sky130_fd_pr__res_xhigh_po  w=0.35 l=2
XRB14  db14  db15  vss  sky130_fd_pr__res_xhigh_po  w=0.35 l=2
XRB15  db15  vss   vss  sky130_fd_pr__res_xhigh_po  w=0.35 l=2

* ------------------------------------------------------------------------------
* Reference low-pass, poles near 2.8 and 19 MHz
* ------------------------------------------------------------------------------
* The switch's drive needs only the static level of vdd.  A reference that
* followed vdd at 62.5 or 125 MHz would carry supply ripple straight into the
* tank's frequency, so the two sections take it down by 38 dB at 62.5 MHz.
* The sections load each other, which puts the slow pole at 2.6 RC.  Lower
* poles would cut little more ripple, which then leaks in through the pass
* device, and would lengthen the power-up: 0.52 pF caps held ct 2 mV off for
* 0.4 us after the ramp.
XCF1   div   vss  sky130_fd_pr__cap_mim_m3_1  w=11.4 l=11.4   $ 0.26 pF on the 84 kohm divider
XRF    div   ref  vss  sky130_fd_pr__res_xhigh_po  w=0.35 l=11.3   $ 83 kohm
XCF2   ref   vss  sky130_fd_pr__cap_mim_m3_1  w=11.4 l=11.4   $ 0.26 pF

* ------------------------------------------------------------------------------
* Error amplifier, 25 uA tail
* ------------------------------------------------------------------------------
* ct drives the diode side and the reference the output side, so a rise of ct
* raises the pass gate.  The LVT inputs keep the tail node near 0.35 V with
* the inputs at 1.09 V and ss -40 C.
XMD    ib_tap  ib_tap  vss   vss  sky130_fd_pr__nfet_01v8  w=4 l=0.5
+ ad=1.16 as=1.16 pd=8.58 ps=8.58       $ 25 uA, 6.3 uA/um
XMT    tail    ib_tap  vss   vss  sky130_fd_pr__nfet_01v8  w=4 l=0.5
+ ad=1.16 as=1.16 pd=8.58 ps=8.58       $ matched to XMD, 0.15 V saturation
XM1    mir     ct      tail  vss  sky130_fd_pr__nfet_01v8_lvt  w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58       $ 12.5 uA, gm near 0.15 mS for 16 MHz with Cc
XM2    gate    ref     tail  vss  sky130_fd_pr__nfet_01v8_lvt  w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58       $ matched to XM1
XM3    mir     mir     vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58       $ 3.1 uA/um, LVT like the pass device
XM4    gate    mir     vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58       $ matched to XM3

* ------------------------------------------------------------------------------
* Pass device, 7 mA at most
* ------------------------------------------------------------------------------
* Up to 7 mA at ff 125 C and gain 15.  A standard PMOS needs 1.24 V of gate
* drive at ss -40 C, below the amplifier's output range, so the device is
* LVT.  The length is 0.5 rather than the LVT's 0.35 minimum to lower gds,
* which sets the leak of vdd into ct above the loop's bandwidth.
XMP    ct      gate    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  w=1600 l=0.5 nf=200
+ ad=232 as=234.3 pd=1658 ps=1674.6     $ 200 fingers of 8 um, 4.4 uA/um at 7 mA

* ------------------------------------------------------------------------------
* Compensation and decoupling
* ------------------------------------------------------------------------------
* Cc splits the poles, so the second pole sits near gm(XMP)*Cc/(Cg*Cct), about
* 40 MHz, and does not depend on the tails' load.  Above the loop's bandwidth
* the gate follows vdd through the pass device's own Cgs, and supply ripple
* reaches ct only through Cc's share of the gate and through gds.  The 50 pF
* on ct takes the pairs' current at twice the tank frequency.
XCC    gate    ct      sky130_fd_pr__cap_mim_m3_1  w=22.4 l=22.4   $ 1.0 pF Miller
XCT0   ct      vss     sky130_fd_pr__cap_mim_m3_1  w=50 l=50   $ 5 pF each
XCT1   ct      vss     sky130_fd_pr__cap_mim_m3_1  w=50 l=50
XCT2   ct      vss     sky130_fd_pr__cap_mim_m3_1  w=50 l=50
XCT3   ct      vss     sky130_fd_pr__cap_mim_m3_1  w=50 l=50
XCT4   ct      vss     sky130_fd_pr__cap_mim_m3_1  w=50 l=50
XCT5   ct      vss     sky130_fd_pr__cap_mim_m3_1  w=50 l=50
XCT6   ct      vss     sky130_fd_pr__cap_mim_m3_1  w=50 l=50
XCT7   ct      vss     sky130_fd_pr__cap_mim_m3_1  w=50 l=50
XCT8   ct      vss     sky130_fd_pr__cap_mim_m3_1  w=50 l=50
XCT9   ct      vss     sky130_fd_pr__cap_mim_m3_1  w=50 l=50

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------
Cwct   ct      vss  40f     $ wire estimate, pass array to the tap pad
Cwgt   gate    vss  30f     $ wire estimate, across the pass array
Cwrf   ref     vss  5f      $ wire estimate
Cwmr   mir     vss  3f      $ wire estimate
Cwtl   tail    vss  3f      $ wire estimate
Cwib   ib_tap  vss  5f      $ wire estimate
.ends tap_reg
