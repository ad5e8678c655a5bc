* ==============================================================================
* band_bank.spice           six-bit switched MIM bank across the tank
* ==============================================================================

.subckt band_bank tankp tankn vdd vss band0 band1 band2 band3 band4 band5

* ------------------------------------------------------------------------------
* Fixed centring capacitor
* ------------------------------------------------------------------------------
XCFIX  tankp  tankn  sky130_fd_pr__cap_mim_m3_1  w=22.25 l=22.25    $ 1.0 pF, band 0 at fine 0 near 4.39 GHz at tt

* Every bit is built of unit plates, so that the edge term of the MIM tracks
* over the cap corners.  The units of bits 0 to 4 are 0.1 to 7% larger because
* every bit carries the same pull-downs whatever its size, which weakens small
* bits.  The switches and pull-ups scale with the bit.

* An open bit's plates start near 0 V and must reach vdd before the sequencer
* counts.  The pull-ups are sized at about 35 kohm a unit of plate at tt, bits
* 0 and 1 somewhat stronger, so that every bit settles alike in about 10 ns.
* Each pull-up loads the tank through its MIM, which costs about 0.1 of
* start-up margin at slow.

* ------------------------------------------------------------------------------
* Bit 0, 1 unit
* ------------------------------------------------------------------------------
XCP0_0  tankp  p0  sky130_fd_pr__cap_mim_m3_1  w=3.39 l=3.39  $ 7% over a unit of 23.4 fF
XCN0_0  tankn  n0  sky130_fd_pr__cap_mim_m3_1  w=3.39 l=3.39
XSW0   p0  band0  n0  vss  sky130_fd_pr__nfet_01v8  w=9.6 l=0.15 nf=2
+ ad=1.39 as=2.78 pd=10.18 ps=20.36     $ 80 ohm at tt, Q near 40 with one unit
XPD0P  p0  band0  vss  vss  sky130_fd_pr__nfet_01v8  w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58       $ about 1 kohm, settles a bit within 1 ns
XPD0N  n0  band0  vss  vss  sky130_fd_pr__nfet_01v8  w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XPU0P  p0  band0  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.5
+ ad=0.122 as=0.122 pd=1.42 ps=1.42     $ 21 kohm at tt, ramps with bit 5
XPU0N  n0  band0  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.5
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Bit 1, 2 units
* ------------------------------------------------------------------------------
XCP1_0  tankp  p1  sky130_fd_pr__cap_mim_m3_1  w=3.315 l=3.31  $ 2.3% over unit
XCN1_0  tankn  n1  sky130_fd_pr__cap_mim_m3_1  w=3.315 l=3.31
XCP1_1  tankp  p1  sky130_fd_pr__cap_mim_m3_1  w=3.315 l=3.31
XCN1_1  tankn  n1  sky130_fd_pr__cap_mim_m3_1  w=3.315 l=3.31
XSW1   p1  band1  n1  vss  sky130_fd_pr__nfet_01v8  w=19.2 l=0.15 nf=4
+ ad=2.78 as=4.18 pd=20.36 ps=30.54     $ 2 times bit 0
XPD1P  p1  band1  vss  vss  sky130_fd_pr__nfet_01v8  w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD1N  n1  band1  vss  vss  sky130_fd_pr__nfet_01v8  w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XPU1P  p1  band1  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.25
+ ad=0.122 as=0.122 pd=1.42 ps=1.42     $ 14 kohm, 27 kohm a unit
XPU1N  n1  band1  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.25
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Bit 2, 4 units
* ------------------------------------------------------------------------------
XCP2_0  tankp  p2  sky130_fd_pr__cap_mim_m3_1  w=3.29 l=3.29  $ 1% over unit
XCN2_0  tankn  n2  sky130_fd_pr__cap_mim_m3_1  w=3.29 l=3.29
XCP2_1  tankp  p2  sky130_fd_pr__cap_mim_m3_1  w=3.29 l=3.29
XCN2_1  tankn  n2  sky130_fd_pr__cap_mim_m3_1  w=3.29 l=3.29
XCP2_2  tankp  p2  sky130_fd_pr__cap_mim_m3_1  w=3.29 l=3.29
XCN2_2  tankn  n2  sky130_fd_pr__cap_mim_m3_1  w=3.29 l=3.29
XCP2_3  tankp  p2  sky130_fd_pr__cap_mim_m3_1  w=3.29 l=3.29
XCN2_3  tankn  n2  sky130_fd_pr__cap_mim_m3_1  w=3.29 l=3.29
XSW2   p2  band2  n2  vss  sky130_fd_pr__nfet_01v8  w=38.4 l=0.15 nf=8
+ ad=5.57 as=6.96 pd=40.72 ps=50.9      $ 4 times bit 0
XPD2P  p2  band2  vss  vss  sky130_fd_pr__nfet_01v8  w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD2N  n2  band2  vss  vss  sky130_fd_pr__nfet_01v8  w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XPU2P  p2  band2  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42     $ 9.2 kohm, 37 kohm a unit
XPU2N  n2  band2  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Bit 3, 8 units
* ------------------------------------------------------------------------------
XCP3_0  tankp  p3  sky130_fd_pr__cap_mim_m3_1  w=3.28 l=3.28  $ 0.4% over unit
XCN3_0  tankn  n3  sky130_fd_pr__cap_mim_m3_1  w=3.28 l=3.28
XCP3_1  tankp  p3  sky130_fd_pr__cap_mim_m3_1  w=3.28 l=3.28
XCN3_1  tankn  n3  sky130_fd_pr__cap_mim_m3_1  w=3.28 l=3.28
XCP3_2  tankp  p3  sky130_fd_pr__cap_mim_m3_1  w=3.28 l=3.28
XCN3_2  tankn  n3  sky130_fd_pr__cap_mim_m3_1  w=3.28 l=3.28
XCP3_3  tankp  p3  sky130_fd_pr__cap_mim_m3_1  w=3.28 l=3.28
XCN3_3  tankn  n3  sky130_fd_pr__cap_mim_m3_1  w=3.28 l=3.28
XCP3_4  tankp  p3  sky130_fd_pr__cap_mim_m3_1  w=3.28 l=3.28
XCN3_4  tankn  n3  sky130_fd_pr__cap_mim_m3_1  w=3.28 l=3.28
XCP3_5  tankp  p3  sky130_fd_pr__cap_mim_m3_1  w=3.28 l=3.28
XCN3_5  tankn  n3  sky130_fd_pr__cap_mim_m3_1  w=3.28 l=3.28
XCP3_6  tankp  p3  sky130_fd_pr__cap_mim_m3_1  w=3.28 l=3.28
XCN3_6  tankn  n3  sky130_fd_pr__cap_mim_m3_1  w=3.28 l=3.28
XCP3_7  tankp  p3  sky130_fd_pr__cap_mim_m3_1  w=3.28 l=3.28
XCN3_7  tankn  n3  sky130_fd_pr__cap_mim_m3_1  w=3.28 l=3.28
XSW3   p3  band3  n3  vss  sky130_fd_pr__nfet_01v8  w=76.8 l=0.15 nf=16
+ ad=11.1 as=12.5 pd=81.44 ps=91.62     $ 8 times bit 0
XPD3P  p3  band3  vss  vss  sky130_fd_pr__nfet_01v8  w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD3N  n3  band3  vss  vss  sky130_fd_pr__nfet_01v8  w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XPU3P  p3  band3  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15
+ ad=0.244 as=0.244 pd=2.26 ps=2.26     $ 4.6 kohm, 37 kohm a unit
XPU3N  n3  band3  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15
+ ad=0.244 as=0.244 pd=2.26 ps=2.26

* ------------------------------------------------------------------------------
* Bit 4, 16 units
* ------------------------------------------------------------------------------
XCP4_0  tankp  p4  sky130_fd_pr__cap_mim_m3_1  w=3.275 l=3.275  $ 0.1% over unit
XCN4_0  tankn  n4  sky130_fd_pr__cap_mim_m3_1  w=3.275 l=3.275
XCP4_1  tankp  p4  sky130_fd_pr__cap_mim_m3_1  w=3.275 l=3.275
XCN4_1  tankn  n4  sky130_fd_pr__cap_mim_m3_1  w=3.275 l=3.275
XCP4_2  tankp  p4  sky130_fd_pr__cap_mim_m3_1  w=3.275 l=3.275
XCN4_2  tankn  n4  sky130_fd_pr__cap_mim_m3_1  w=3.275 l=3.275
XCP4_3  tankp  p4  sky130_fd_pr__cap_mim_m3_1  w=3.275 l=3.275
XCN4_3  tankn  n4  sky130_fd_pr__cap_mim_m3_1  w=3.275 l=3.275
XCP4_4  tankp  p4  sky130_fd_pr__cap_mim_m3_1  w=3.275 l=3.275
XCN4_4  tankn  n4  sky130_fd_pr__cap_mim_m3_1  w=3.275 l=3.275
XCP4_5  tankp  p4  sky130_fd_pr__cap_mim_m3_1  w=3.275 l=3.275
XCN4_5  tankn  n4  sky130_fd_pr__cap_mim_m3_1  w=3.275 l=3.275
XCP4_6  tankp  p4  sky130_fd_pr__cap_mim_m3_1  w=3.275 l=3.275
XCN4_6  tankn  n4  sky130_fd_pr__cap_mim_m3_1  w=3.275 l=3.275
XCP4_7  tankp  p4  sky130_fd_pr__cap_mim_m3_1  w=3.275 l=3.275
XCN4_7  tankn  n4  sky130_fd_pr__cap_mim_m3_1  w=3.275 l=3.275
XCP4_8  tankp  p4  sky130_fd_pr__cap_mim_m3_1  w=3.275 l=3.275
XCN4_8  tankn  n4  sky130_fd_pr__cap_mim_m3_1  w=3.275 l=3.275
XCP4_9  tankp  p4  sky130_fd_pr__cap_mim_m3_1  w=3.275 l=3.275
XCN4_9  tankn  n4  sky130_fd_pr__cap_mim_m3_1  w=3.275 l=3.275
XCP4_10 tankp  p4  sky130_fd_pr__cap_mim_m3_1  w=3.275 l=3.275
XCN4_10 tankn  n4  sky130_fd_pr__cap_mim_m3_1  w=3.275 l=3.275
XCP4_11 tankp  p4  sky130_fd_pr__cap_mim_m3_1  w=3.275 l=3.275
XCN4_11 tankn  n4  sky130_fd_pr__cap_mim_m3_1  w=3.275 l=3.275
XCP4_12 tankp  p4  sky130_fd_pr__cap_mim_m3_1  w=3.275 l=3.275
XCN4_12 tankn  n4  sky130_fd_pr__cap_mim_m3_1  w=3.275 l=3.275
XCP4_13 tankp  p4  sky130_fd_pr__cap_mim_m3_1  w=3.275 l=3.275
XCN4_13 tankn  n4  sky130_fd_pr__cap_mim_m3_1  w=3.275 l=3.275
XCP4_14 tankp  p4  sky130_fd_pr__cap_mim_m3_1  w=3.275 l=3.275
XCN4_14 tankn  n4  sky130_fd_pr__cap_mim_m3_1  w=3.275 l=3.275
XCP4_15 tankp  p4  sky130_fd_pr__cap_mim_m3_1  w=3.275 l=3.275
XCN4_15 tankn  n4  sky130_fd_pr__cap_mim_m3_1  w=3.275 l=3.275
XSW4   p4  band4  n4  vss  sky130_fd_pr__nfet_01v8  w=153.6 l=0.15 nf=32
+ ad=22.3 as=23.7 pd=162.9 ps=173.1     $ 16 times bit 0
XPD4P  p4  band4  vss  vss  sky130_fd_pr__nfet_01v8  w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD4N  n4  band4  vss  vss  sky130_fd_pr__nfet_01v8  w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XPU4P  p4  band4  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15
+ ad=0.487 as=0.487 pd=3.94 ps=3.94     $ 2.2 kohm, 35 kohm a unit
XPU4N  n4  band4  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15
+ ad=0.487 as=0.487 pd=3.94 ps=3.94

* ------------------------------------------------------------------------------
* Bit 5, 32 units
* ------------------------------------------------------------------------------
XCP5_0  tankp  p5  sky130_fd_pr__cap_mim_m3_1  w=3.275 l=3.27  $ unit of 23.4 fF
XCN5_0  tankn  n5  sky130_fd_pr__cap_mim_m3_1  w=3.275 l=3.27
XCP5_1  tankp  p5  sky130_fd_pr__cap_mim_m3_1  w=3.275 l=3.27
XCN5_1  tankn  n5  sky130_fd_pr__cap_mim_m3_1  w=3.275 l=3.27
XCP5_2  tankp  p5  sky130_fd_pr__cap_mim_m3_1  w=3.275 l=3.27
XCN5_2  tankn  n5  sky130_fd_pr__cap_mim_m3_1  w=3.275 l=3.27
XCP5_3  tankp  p5  sky130_fd_pr__cap_mim_m3_1  w=3.275 l=3.27
XCN5_3  tankn  n5  sky130_fd_pr__cap_mim_m3_1  w=3.275 l=3.27
XCP5_4  tankp  p5  sky130_fd_pr__cap_mim_m3_1  w=3.275 l=3.27
XCN5_4  tankn  n5  sky130_fd_pr__cap_mim_m3_1  w=3.275 l=3.27
XCP5_5  tankp  p5  sky130_fd_pr__cap_mim_m3_1  w=3.275 l=3.27
XCN5_5  tankn  n5  sky130_fd_pr__cap_mim_m3_1  w=3.275 l=3.27
XCP5_6  tankp  p5  sky130_fd_pr__cap_mim_m3_1  w=3.275 l=3.27
XCN5_6  tankn  n5  sky130_fd_pr__cap_mim_m3_1  w=3.275 l=3.27
XCP5_7  tankp  p5  sky130_fd_pr__cap_mim_m3_1  w=3.275 l=3.27
XCN5_7  tankn  n5  sky130_fd_pr__cap_mim_m3_1  w=3.275 l=3.27
XCP5_8  tankp  p5  sky130_fd_pr__cap_mim_m3_1  w=3.275 l=3.27
XCN5_8  tankn  n5  sky130_fd_pr__cap_mim_m3_1  w=3.275 l=3.27
XCP5_9  tankp  p5  sky130_fd_pr__cap_mim_m3_1  w=3.275 l=3.27
XCN5_9  tankn  n5  sky130_fd_pr__cap_mim_m3_1  w=3.275 l=3.27
XCP5_10 tankp  p5  sky130_fd_pr__cap_mim_m3_1  w=3.275 l=3.27
XCN5_10 tankn  n5  sky130_fd_pr__cap_mim_m3_1  w=3.275 l=3.27
XCP5_11 tankp  p5  sky130_fd_pr__cap_mim_m3_1  w=3.275 l=3.27
XCN5_11 tankn  n5  sky130_fd_pr__cap_mim_m3_1  w=3.275 l=3.27
XCP5_12 tankp  p5  sky130_fd_pr__cap_mim_m3_1  w=3.275 l=3.27
XCN5_12 tankn  n5  sky130_fd_pr__cap_mim_m3_1  w=3.275 l=3.27
XCP5_13 tankp  p5  sky130_fd_pr__cap_mim_m3_1  w=3.275 l=3.27
XCN5_13 tankn  n5  sky130_fd_pr__cap_mim_m3_1  w=3.275 l=3.27
XCP5_14 tankp  p5  sky130_fd_pr__cap_mim_m3_1  w=3.275 l=3.27
XCN5_14 tankn  n5  sky130_fd_pr__cap_mim_m3_1  w=3.275 l=3.27
XCP5_15 tankp  p5  sky130_fd_pr__cap_mim_m3_1  w=3.275 l=3.27
XCN5_15 tankn  n5  sky130_fd_pr__cap_mim_m3_1  w=3.275 l=3.27
XCP5_16 tankp  p5  sky130_fd_pr__cap_mim_m3_1  w=3.275 l=3.27
XCN5_16 tankn  n5  sky130_fd_pr__cap_mim_m3_1  w=3.275 l=3.27
XCP5_17 tankp  p5  sky130_fd_pr__cap_mim_m3_1  w=3.275 l=3.27
XCN5_17 tankn  n5  sky130_fd_pr__cap_mim_m3_1  w=3.275 l=3.27
XCP5_18 tankp  p5  sky130_fd_pr__cap_mim_m3_1  w=3.275 l=3.27
XCN5_18 tankn  n5  sky130_fd_pr__cap_mim_m3_1  w=3.275 l=3.27
XCP5_19 tankp  p5  sky130_fd_pr__cap_mim_m3_1  w=3.275 l=3.27
XCN5_19 tankn  n5  sky130_fd_pr__cap_mim_m3_1  w=3.275 l=3.27
XCP5_20 tankp  p5  sky130_fd_pr__cap_mim_m3_1  w=3.275 l=3.27
XCN5_20 tankn  n5  sky130_fd_pr__cap_mim_m3_1  w=3.275 l=3.27
XCP5_21 tankp  p5  sky130_fd_pr__cap_mim_m3_1  w=3.275 l=3.27
XCN5_21 tankn  n5  sky130_fd_pr__cap_mim_m3_1  w=3.275 l=3.27
XCP5_22 tankp  p5  sky130_fd_pr__cap_mim_m3_1  w=3.275 l=3.27
XCN5_22 tankn  n5  sky130_fd_pr__cap_mim_m3_1  w=3.275 l=3.27
XCP5_23 tankp  p5  sky130_fd_pr__cap_mim_m3_1  w=3.275 l=3.27
XCN5_23 tankn  n5  sky130_fd_pr__cap_mim_m3_1  w=3.275 l=3.27
XCP5_24 tankp  p5  sky130_fd_pr__cap_mim_m3_1  w=3.275 l=3.27
XCN5_24 tankn  n5  sky130_fd_pr__cap_mim_m3_1  w=3.275 l=3.27
XCP5_25 tankp  p5  sky130_fd_pr__cap_mim_m3_1  w=3.275 l=3.27
XCN5_25 tankn  n5  sky130_fd_pr__cap_mim_m3_1  w=3.275 l=3.27
XCP5_26 tankp  p5  sky130_fd_pr__cap_mim_m3_1  w=3.275 l=3.27
XCN5_26 tankn  n5  sky130_fd_pr__cap_mim_m3_1  w=3.275 l=3.27
XCP5_27 tankp  p5  sky130_fd_pr__cap_mim_m3_1  w=3.275 l=3.27
XCN5_27 tankn  n5  sky130_fd_pr__cap_mim_m3_1  w=3.275 l=3.27
XCP5_28 tankp  p5  sky130_fd_pr__cap_mim_m3_1  w=3.275 l=3.27
XCN5_28 tankn  n5  sky130_fd_pr__cap_mim_m3_1  w=3.275 l=3.27
XCP5_29 tankp  p5  sky130_fd_pr__cap_mim_m3_1  w=3.275 l=3.27
XCN5_29 tankn  n5  sky130_fd_pr__cap_mim_m3_1  w=3.275 l=3.27
XCP5_30 tankp  p5  sky130_fd_pr__cap_mim_m3_1  w=3.275 l=3.27
XCN5_30 tankn  n5  sky130_fd_pr__cap_mim_m3_1  w=3.275 l=3.27
XCP5_31 tankp  p5  sky130_fd_pr__cap_mim_m3_1  w=3.275 l=3.27
XCN5_31 tankn  n5  sky130_fd_pr__cap_mim_m3_1  w=3.275 l=3.27
XSW5   p5  band5  n5  vss  sky130_fd_pr__nfet_01v8  w=307.2 l=0.15 nf=64
+ ad=44.5 as=45.9 pd=325.8 ps=335.9     $ 32 times bit 0
XPD5P  p5  band5  vss  vss  sky130_fd_pr__nfet_01v8  w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD5N  n5  band5  vss  vss  sky130_fd_pr__nfet_01v8  w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XPU5P  p5  band5  vdd  vdd  sky130_fd_pr__pfet_01v8  w=3.36 l=0.15
+ ad=0.974 as=0.974 pd=7.3 ps=7.3       $ 1.1 kohm, 34 kohm a unit
XPU5N  n5  band5  vdd  vdd  sky130_fd_pr__pfet_01v8  w=3.36 l=0.15
+ ad=0.974 as=0.974 pd=7.3 ps=7.3

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------
Cwp0   p0  vss  0.5f      $ wire estimate
Cwn0   n0  vss  0.5f      $ wire estimate
Cwp1   p1  vss  1f        $ wire estimate
Cwn1   n1  vss  1f        $ wire estimate
Cwp2   p2  vss  2f        $ wire estimate
Cwn2   n2  vss  2f        $ wire estimate
Cwp3   p3  vss  4f        $ wire estimate
Cwn3   n3  vss  4f        $ wire estimate
Cwp4   p4  vss  8f        $ wire estimate
Cwn4   n4  vss  8f        $ wire estimate
Cwp5   p5  vss  16f       $ wire estimate
Cwn5   n5  vss  16f       $ wire estimate
Cwtp   tankp  vss  6f      $ wire estimate
Cwtn   tankn  vss  6f      $ wire estimate
.ends band_bank
