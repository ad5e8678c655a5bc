* ==============================================================================
* fine_pair.spice           degenerated pair B with graded varactor array
* ==============================================================================

.subckt fine_pair tankp tankn vdd vss ib_fine fine0 fine1 fine2 fine3 fine4
+ fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15
+ fine16 fine17 fine18 fine19 fine20 fine21 fine22 fine23 fine24 fine25 fine26
+ fine27 fine28 fine29 fine30 fine31 fine32 fine33 fine34 fine35 fine36 fine37
+ fine38 fine39 fine40 fine41 fine42 fine43 fine44 fine45 fine46 fine47 fine48
+ fine49 fine50 fine51 fine52 fine53 fine54 fine55 fine56 fine57 fine58 fine59
+ fine60 fine61 fine62 fine63

* ------------------------------------------------------------------------------
* Pair B and split tails
* ------------------------------------------------------------------------------

XMbp  tankp   tankn   sp      vss  sky130_fd_pr__nfet_01v8_lvt w=35.0 l=0.15 nf=10
+ ad=5.07 as=6.09 pd=37.9 ps=45.5       $ gm/ID 10.8 at 0.9 mA, 25.9 uA/um at tt
XMbn  tankn   tankp   sn      vss  sky130_fd_pr__nfet_01v8_lvt w=35.0 l=0.15 nf=10
+ ad=5.07 as=6.09 pd=37.9 ps=45.5       $ matches XMbp

* The tails run at half the first cut's density and at l=0.18, because their
* saturation voltage must fit under pair B's sources at slow and gain 15 with
* ct at 0.64 of vdd.  The mirror reads about a tenth low there, which the gain
* trim takes up.
XMref ib_fine ib_fine vss     vss  sky130_fd_pr__nfet_01v8 w=7.4 l=0.18 nf=2
+ ad=1.07 as=2.15 pd=7.98 ps=16.0       $ gm/ID 16 at 50 uA, 6.8 uA/um
XMtp  sp      ib_fine vss     vss  sky130_fd_pr__nfet_01v8 w=133.2 l=0.18 nf=36
+ ad=19.3 as=20.4 pd=143.6 ps=151.6     $ 18 times XMref, 0.9 mA
XMtn  sn      ib_fine vss     vss  sky130_fd_pr__nfet_01v8 w=133.2 l=0.18 nf=36
+ ad=19.3 as=20.4 pd=143.6 ps=151.6     $ 18 times XMref, 0.9 mA

* fixed source capacitance
XCfix sp      sn      sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ tops Cs(0) up to 149 fF

* ------------------------------------------------------------------------------
* Varactor array
* ------------------------------------------------------------------------------
* Each unit is a PMOS varactor pair with its gates on sp and sn, source and
* drain on its fine line and the well on vdd.  Fine high inverts the channel
* and fine low leaves only overlap and depletion capacitance.  The lvt device
* is used because the standard pfet sits at its threshold here and its
* capacitance moves by a third with the source level.

* The units grow from 1.37 um at code 0 to 3.77 um at code 63, so that Cs
* runs from 149 fF to about 450 fF.  The tank's shift per fF of Cs falls
* about as 1/Cs here, not as 1/Cs^2, because pair B switches hard, so the
* widths follow single steps measured by the fine bench (flat at tt with a
* tilt of 2 % down the code, which evens the largest step over the corners).

* units begin, written by sizing/fine_grading.py

XVp0     fine0   sp      fine0   vdd  sky130_fd_pr__pfet_01v8_lvt w=1.37 l=0.35
+ ad=0.397 as=0.397 pd=3.32 ps=3.32      $ 2.95 fF on to off
XVn0     fine0   sn      fine0   vdd  sky130_fd_pr__pfet_01v8_lvt w=1.37 l=0.35
+ ad=0.397 as=0.397 pd=3.32 ps=3.32      $ matches XVp0

XVp1     fine1   sp      fine1   vdd  sky130_fd_pr__pfet_01v8_lvt w=1.42 l=0.35
+ ad=0.412 as=0.412 pd=3.42 ps=3.42      $ 3.05 fF on to off
XVn1     fine1   sn      fine1   vdd  sky130_fd_pr__pfet_01v8_lvt w=1.42 l=0.35
+ ad=0.412 as=0.412 pd=3.42 ps=3.42      $ matches XVp1

XVp2     fine2   sp      fine2   vdd  sky130_fd_pr__pfet_01v8_lvt w=1.45 l=0.35
+ ad=0.420 as=0.420 pd=3.48 ps=3.48      $ 3.12 fF on to off
XVn2     fine2   sn      fine2   vdd  sky130_fd_pr__pfet_01v8_lvt w=1.45 l=0.35
+ ad=0.420 as=0.420 pd=3.48 ps=3.48      $ matches XVp2

XVp3     fine3   sp      fine3   vdd  sky130_fd_pr__pfet_01v8_lvt w=1.47 l=0.35
+ ad=0.426 as=0.426 pd=3.52 ps=3.52      $ 3.16 fF on to off
XVn3     fine3   sn      fine3   vdd  sky130_fd_pr__pfet_01v8_lvt w=1.47 l=0.35
+ ad=0.426 as=0.426 pd=3.52 ps=3.52      $ matches XVp3

XVp4     fine4   sp      fine4   vdd  sky130_fd_pr__pfet_01v8_lvt w=1.48 l=0.35
+ ad=0.429 as=0.429 pd=3.54 ps=3.54      $ 3.18 fF on to off
XVn4     fine4   sn      fine4   vdd  sky130_fd_pr__pfet_01v8_lvt w=1.48 l=0.35
+ ad=0.429 as=0.429 pd=3.54 ps=3.54      $ matches XVp4

XVp5     fine5   sp      fine5   vdd  sky130_fd_pr__pfet_01v8_lvt w=1.49 l=0.35
+ ad=0.432 as=0.432 pd=3.56 ps=3.56      $ 3.20 fF on to off
XVn5     fine5   sn      fine5   vdd  sky130_fd_pr__pfet_01v8_lvt w=1.49 l=0.35
+ ad=0.432 as=0.432 pd=3.56 ps=3.56      $ matches XVp5

XVp6     fine6   sp      fine6   vdd  sky130_fd_pr__pfet_01v8_lvt w=1.50 l=0.35
+ ad=0.435 as=0.435 pd=3.58 ps=3.58      $ 3.22 fF on to off
XVn6     fine6   sn      fine6   vdd  sky130_fd_pr__pfet_01v8_lvt w=1.50 l=0.35
+ ad=0.435 as=0.435 pd=3.58 ps=3.58      $ matches XVp6

XVp7     fine7   sp      fine7   vdd  sky130_fd_pr__pfet_01v8_lvt w=1.53 l=0.35
+ ad=0.444 as=0.444 pd=3.64 ps=3.64      $ 3.29 fF on to off
XVn7     fine7   sn      fine7   vdd  sky130_fd_pr__pfet_01v8_lvt w=1.53 l=0.35
+ ad=0.444 as=0.444 pd=3.64 ps=3.64      $ matches XVp7

XVp8     fine8   sp      fine8   vdd  sky130_fd_pr__pfet_01v8_lvt w=1.53 l=0.35
+ ad=0.444 as=0.444 pd=3.64 ps=3.64      $ 3.29 fF on to off
XVn8     fine8   sn      fine8   vdd  sky130_fd_pr__pfet_01v8_lvt w=1.53 l=0.35
+ ad=0.444 as=0.444 pd=3.64 ps=3.64      $ matches XVp8

XVp9     fine9   sp      fine9   vdd  sky130_fd_pr__pfet_01v8_lvt w=1.54 l=0.35
+ ad=0.447 as=0.447 pd=3.66 ps=3.66      $ 3.31 fF on to off
XVn9     fine9   sn      fine9   vdd  sky130_fd_pr__pfet_01v8_lvt w=1.54 l=0.35
+ ad=0.447 as=0.447 pd=3.66 ps=3.66      $ matches XVp9

XVp10    fine10  sp      fine10  vdd  sky130_fd_pr__pfet_01v8_lvt w=1.56 l=0.35
+ ad=0.452 as=0.452 pd=3.70 ps=3.70      $ 3.35 fF on to off
XVn10    fine10  sn      fine10  vdd  sky130_fd_pr__pfet_01v8_lvt w=1.56 l=0.35
+ ad=0.452 as=0.452 pd=3.70 ps=3.70      $ matches XVp10

XVp11    fine11  sp      fine11  vdd  sky130_fd_pr__pfet_01v8_lvt w=1.58 l=0.35
+ ad=0.458 as=0.458 pd=3.74 ps=3.74      $ 3.40 fF on to off
XVn11    fine11  sn      fine11  vdd  sky130_fd_pr__pfet_01v8_lvt w=1.58 l=0.35
+ ad=0.458 as=0.458 pd=3.74 ps=3.74      $ matches XVp11

XVp12    fine12  sp      fine12  vdd  sky130_fd_pr__pfet_01v8_lvt w=1.59 l=0.35
+ ad=0.461 as=0.461 pd=3.76 ps=3.76      $ 3.42 fF on to off
XVn12    fine12  sn      fine12  vdd  sky130_fd_pr__pfet_01v8_lvt w=1.59 l=0.35
+ ad=0.461 as=0.461 pd=3.76 ps=3.76      $ matches XVp12

XVp13    fine13  sp      fine13  vdd  sky130_fd_pr__pfet_01v8_lvt w=1.60 l=0.35
+ ad=0.464 as=0.464 pd=3.78 ps=3.78      $ 3.44 fF on to off
XVn13    fine13  sn      fine13  vdd  sky130_fd_pr__pfet_01v8_lvt w=1.60 l=0.35
+ ad=0.464 as=0.464 pd=3.78 ps=3.78      $ matches XVp13

XVp14    fine14  sp      fine14  vdd  sky130_fd_pr__pfet_01v8_lvt w=1.62 l=0.35
+ ad=0.470 as=0.470 pd=3.82 ps=3.82      $ 3.48 fF on to off
XVn14    fine14  sn      fine14  vdd  sky130_fd_pr__pfet_01v8_lvt w=1.62 l=0.35
+ ad=0.470 as=0.470 pd=3.82 ps=3.82      $ matches XVp14

XVp15    fine15  sp      fine15  vdd  sky130_fd_pr__pfet_01v8_lvt w=1.65 l=0.35
+ ad=0.478 as=0.478 pd=3.88 ps=3.88      $ 3.55 fF on to off
XVn15    fine15  sn      fine15  vdd  sky130_fd_pr__pfet_01v8_lvt w=1.65 l=0.35
+ ad=0.478 as=0.478 pd=3.88 ps=3.88      $ matches XVp15

XVp16    fine16  sp      fine16  vdd  sky130_fd_pr__pfet_01v8_lvt w=1.67 l=0.35
+ ad=0.484 as=0.484 pd=3.92 ps=3.92      $ 3.59 fF on to off
XVn16    fine16  sn      fine16  vdd  sky130_fd_pr__pfet_01v8_lvt w=1.67 l=0.35
+ ad=0.484 as=0.484 pd=3.92 ps=3.92      $ matches XVp16

XVp17    fine17  sp      fine17  vdd  sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35
+ ad=0.487 as=0.487 pd=3.94 ps=3.94      $ 3.61 fF on to off
XVn17    fine17  sn      fine17  vdd  sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35
+ ad=0.487 as=0.487 pd=3.94 ps=3.94      $ matches XVp17

XVp18    fine18  sp      fine18  vdd  sky130_fd_pr__pfet_01v8_lvt w=1.69 l=0.35
+ ad=0.490 as=0.490 pd=3.96 ps=3.96      $ 3.63 fF on to off
XVn18    fine18  sn      fine18  vdd  sky130_fd_pr__pfet_01v8_lvt w=1.69 l=0.35
+ ad=0.490 as=0.490 pd=3.96 ps=3.96      $ matches XVp18

XVp19    fine19  sp      fine19  vdd  sky130_fd_pr__pfet_01v8_lvt w=1.72 l=0.35
+ ad=0.499 as=0.499 pd=4.02 ps=4.02      $ 3.70 fF on to off
XVn19    fine19  sn      fine19  vdd  sky130_fd_pr__pfet_01v8_lvt w=1.72 l=0.35
+ ad=0.499 as=0.499 pd=4.02 ps=4.02      $ matches XVp19

XVp20    fine20  sp      fine20  vdd  sky130_fd_pr__pfet_01v8_lvt w=1.75 l=0.35
+ ad=0.507 as=0.507 pd=4.08 ps=4.08      $ 3.76 fF on to off
XVn20    fine20  sn      fine20  vdd  sky130_fd_pr__pfet_01v8_lvt w=1.75 l=0.35
+ ad=0.507 as=0.507 pd=4.08 ps=4.08      $ matches XVp20

XVp21    fine21  sp      fine21  vdd  sky130_fd_pr__pfet_01v8_lvt w=1.76 l=0.35
+ ad=0.510 as=0.510 pd=4.10 ps=4.10      $ 3.78 fF on to off
XVn21    fine21  sn      fine21  vdd  sky130_fd_pr__pfet_01v8_lvt w=1.76 l=0.35
+ ad=0.510 as=0.510 pd=4.10 ps=4.10      $ matches XVp21

XVp22    fine22  sp      fine22  vdd  sky130_fd_pr__pfet_01v8_lvt w=1.78 l=0.35
+ ad=0.516 as=0.516 pd=4.14 ps=4.14      $ 3.83 fF on to off
XVn22    fine22  sn      fine22  vdd  sky130_fd_pr__pfet_01v8_lvt w=1.78 l=0.35
+ ad=0.516 as=0.516 pd=4.14 ps=4.14      $ matches XVp22

XVp23    fine23  sp      fine23  vdd  sky130_fd_pr__pfet_01v8_lvt w=1.80 l=0.35
+ ad=0.522 as=0.522 pd=4.18 ps=4.18      $ 3.87 fF on to off
XVn23    fine23  sn      fine23  vdd  sky130_fd_pr__pfet_01v8_lvt w=1.80 l=0.35
+ ad=0.522 as=0.522 pd=4.18 ps=4.18      $ matches XVp23

XVp24    fine24  sp      fine24  vdd  sky130_fd_pr__pfet_01v8_lvt w=1.83 l=0.35
+ ad=0.531 as=0.531 pd=4.24 ps=4.24      $ 3.93 fF on to off
XVn24    fine24  sn      fine24  vdd  sky130_fd_pr__pfet_01v8_lvt w=1.83 l=0.35
+ ad=0.531 as=0.531 pd=4.24 ps=4.24      $ matches XVp24

XVp25    fine25  sp      fine25  vdd  sky130_fd_pr__pfet_01v8_lvt w=1.85 l=0.35
+ ad=0.536 as=0.536 pd=4.28 ps=4.28      $ 3.98 fF on to off
XVn25    fine25  sn      fine25  vdd  sky130_fd_pr__pfet_01v8_lvt w=1.85 l=0.35
+ ad=0.536 as=0.536 pd=4.28 ps=4.28      $ matches XVp25

XVp26    fine26  sp      fine26  vdd  sky130_fd_pr__pfet_01v8_lvt w=1.88 l=0.35
+ ad=0.545 as=0.545 pd=4.34 ps=4.34      $ 4.04 fF on to off
XVn26    fine26  sn      fine26  vdd  sky130_fd_pr__pfet_01v8_lvt w=1.88 l=0.35
+ ad=0.545 as=0.545 pd=4.34 ps=4.34      $ matches XVp26

XVp27    fine27  sp      fine27  vdd  sky130_fd_pr__pfet_01v8_lvt w=1.90 l=0.35
+ ad=0.551 as=0.551 pd=4.38 ps=4.38      $ 4.08 fF on to off
XVn27    fine27  sn      fine27  vdd  sky130_fd_pr__pfet_01v8_lvt w=1.90 l=0.35
+ ad=0.551 as=0.551 pd=4.38 ps=4.38      $ matches XVp27

XVp28    fine28  sp      fine28  vdd  sky130_fd_pr__pfet_01v8_lvt w=1.93 l=0.35
+ ad=0.560 as=0.560 pd=4.44 ps=4.44      $ 4.15 fF on to off
XVn28    fine28  sn      fine28  vdd  sky130_fd_pr__pfet_01v8_lvt w=1.93 l=0.35
+ ad=0.560 as=0.560 pd=4.44 ps=4.44      $ matches XVp28

XVp29    fine29  sp      fine29  vdd  sky130_fd_pr__pfet_01v8_lvt w=1.96 l=0.35
+ ad=0.568 as=0.568 pd=4.50 ps=4.50      $ 4.21 fF on to off
XVn29    fine29  sn      fine29  vdd  sky130_fd_pr__pfet_01v8_lvt w=1.96 l=0.35
+ ad=0.568 as=0.568 pd=4.50 ps=4.50      $ matches XVp29

XVp30    fine30  sp      fine30  vdd  sky130_fd_pr__pfet_01v8_lvt w=1.98 l=0.35
+ ad=0.574 as=0.574 pd=4.54 ps=4.54      $ 4.26 fF on to off
XVn30    fine30  sn      fine30  vdd  sky130_fd_pr__pfet_01v8_lvt w=1.98 l=0.35
+ ad=0.574 as=0.574 pd=4.54 ps=4.54      $ matches XVp30

XVp31    fine31  sp      fine31  vdd  sky130_fd_pr__pfet_01v8_lvt w=2.01 l=0.35
+ ad=0.583 as=0.583 pd=4.60 ps=4.60      $ 4.32 fF on to off
XVn31    fine31  sn      fine31  vdd  sky130_fd_pr__pfet_01v8_lvt w=2.01 l=0.35
+ ad=0.583 as=0.583 pd=4.60 ps=4.60      $ matches XVp31

XVp32    fine32  sp      fine32  vdd  sky130_fd_pr__pfet_01v8_lvt w=2.04 l=0.35
+ ad=0.592 as=0.592 pd=4.66 ps=4.66      $ 4.39 fF on to off
XVn32    fine32  sn      fine32  vdd  sky130_fd_pr__pfet_01v8_lvt w=2.04 l=0.35
+ ad=0.592 as=0.592 pd=4.66 ps=4.66      $ matches XVp32

XVp33    fine33  sp      fine33  vdd  sky130_fd_pr__pfet_01v8_lvt w=2.08 l=0.35
+ ad=0.603 as=0.603 pd=4.74 ps=4.74      $ 4.47 fF on to off
XVn33    fine33  sn      fine33  vdd  sky130_fd_pr__pfet_01v8_lvt w=2.08 l=0.35
+ ad=0.603 as=0.603 pd=4.74 ps=4.74      $ matches XVp33

XVp34    fine34  sp      fine34  vdd  sky130_fd_pr__pfet_01v8_lvt w=2.12 l=0.35
+ ad=0.615 as=0.615 pd=4.82 ps=4.82      $ 4.56 fF on to off
XVn34    fine34  sn      fine34  vdd  sky130_fd_pr__pfet_01v8_lvt w=2.12 l=0.35
+ ad=0.615 as=0.615 pd=4.82 ps=4.82      $ matches XVp34

XVp35    fine35  sp      fine35  vdd  sky130_fd_pr__pfet_01v8_lvt w=2.14 l=0.35
+ ad=0.621 as=0.621 pd=4.86 ps=4.86      $ 4.60 fF on to off
XVn35    fine35  sn      fine35  vdd  sky130_fd_pr__pfet_01v8_lvt w=2.14 l=0.35
+ ad=0.621 as=0.621 pd=4.86 ps=4.86      $ matches XVp35

XVp36    fine36  sp      fine36  vdd  sky130_fd_pr__pfet_01v8_lvt w=2.18 l=0.35
+ ad=0.632 as=0.632 pd=4.94 ps=4.94      $ 4.69 fF on to off
XVn36    fine36  sn      fine36  vdd  sky130_fd_pr__pfet_01v8_lvt w=2.18 l=0.35
+ ad=0.632 as=0.632 pd=4.94 ps=4.94      $ matches XVp36

XVp37    fine37  sp      fine37  vdd  sky130_fd_pr__pfet_01v8_lvt w=2.22 l=0.35
+ ad=0.644 as=0.644 pd=5.02 ps=5.02      $ 4.77 fF on to off
XVn37    fine37  sn      fine37  vdd  sky130_fd_pr__pfet_01v8_lvt w=2.22 l=0.35
+ ad=0.644 as=0.644 pd=5.02 ps=5.02      $ matches XVp37

XVp38    fine38  sp      fine38  vdd  sky130_fd_pr__pfet_01v8_lvt w=2.25 l=0.35
+ ad=0.652 as=0.652 pd=5.08 ps=5.08      $ 4.84 fF on to off
XVn38    fine38  sn      fine38  vdd  sky130_fd_pr__pfet_01v8_lvt w=2.25 l=0.35
+ ad=0.652 as=0.652 pd=5.08 ps=5.08      $ matches XVp38

XVp39    fine39  sp      fine39  vdd  sky130_fd_pr__pfet_01v8_lvt w=2.30 l=0.35
+ ad=0.667 as=0.667 pd=5.18 ps=5.18      $ 4.95 fF on to off
XVn39    fine39  sn      fine39  vdd  sky130_fd_pr__pfet_01v8_lvt w=2.30 l=0.35
+ ad=0.667 as=0.667 pd=5.18 ps=5.18      $ matches XVp39

XVp40    fine40  sp      fine40  vdd  sky130_fd_pr__pfet_01v8_lvt w=2.34 l=0.35
+ ad=0.679 as=0.679 pd=5.26 ps=5.26      $ 5.03 fF on to off
XVn40    fine40  sn      fine40  vdd  sky130_fd_pr__pfet_01v8_lvt w=2.34 l=0.35
+ ad=0.679 as=0.679 pd=5.26 ps=5.26      $ matches XVp40

XVp41    fine41  sp      fine41  vdd  sky130_fd_pr__pfet_01v8_lvt w=2.36 l=0.35
+ ad=0.684 as=0.684 pd=5.30 ps=5.30      $ 5.07 fF on to off
XVn41    fine41  sn      fine41  vdd  sky130_fd_pr__pfet_01v8_lvt w=2.36 l=0.35
+ ad=0.684 as=0.684 pd=5.30 ps=5.30      $ matches XVp41

XVp42    fine42  sp      fine42  vdd  sky130_fd_pr__pfet_01v8_lvt w=2.40 l=0.35
+ ad=0.696 as=0.696 pd=5.38 ps=5.38      $ 5.16 fF on to off
XVn42    fine42  sn      fine42  vdd  sky130_fd_pr__pfet_01v8_lvt w=2.40 l=0.35
+ ad=0.696 as=0.696 pd=5.38 ps=5.38      $ matches XVp42

XVp43    fine43  sp      fine43  vdd  sky130_fd_pr__pfet_01v8_lvt w=2.46 l=0.35
+ ad=0.713 as=0.713 pd=5.50 ps=5.50      $ 5.29 fF on to off
XVn43    fine43  sn      fine43  vdd  sky130_fd_pr__pfet_01v8_lvt w=2.46 l=0.35
+ ad=0.713 as=0.713 pd=5.50 ps=5.50      $ matches XVp43

XVp44    fine44  sp      fine44  vdd  sky130_fd_pr__pfet_01v8_lvt w=2.50 l=0.35
+ ad=0.725 as=0.725 pd=5.58 ps=5.58      $ 5.37 fF on to off
XVn44    fine44  sn      fine44  vdd  sky130_fd_pr__pfet_01v8_lvt w=2.50 l=0.35
+ ad=0.725 as=0.725 pd=5.58 ps=5.58      $ matches XVp44

XVp45    fine45  sp      fine45  vdd  sky130_fd_pr__pfet_01v8_lvt w=2.55 l=0.35
+ ad=0.740 as=0.740 pd=5.68 ps=5.68      $ 5.48 fF on to off
XVn45    fine45  sn      fine45  vdd  sky130_fd_pr__pfet_01v8_lvt w=2.55 l=0.35
+ ad=0.740 as=0.740 pd=5.68 ps=5.68      $ matches XVp45

XVp46    fine46  sp      fine46  vdd  sky130_fd_pr__pfet_01v8_lvt w=2.59 l=0.35
+ ad=0.751 as=0.751 pd=5.76 ps=5.76      $ 5.57 fF on to off
XVn46    fine46  sn      fine46  vdd  sky130_fd_pr__pfet_01v8_lvt w=2.59 l=0.35
+ ad=0.751 as=0.751 pd=5.76 ps=5.76      $ matches XVp46

XVp47    fine47  sp      fine47  vdd  sky130_fd_pr__pfet_01v8_lvt w=2.64 l=0.35
+ ad=0.766 as=0.766 pd=5.86 ps=5.86      $ 5.68 fF on to off
XVn47    fine47  sn      fine47  vdd  sky130_fd_pr__pfet_01v8_lvt w=2.64 l=0.35
+ ad=0.766 as=0.766 pd=5.86 ps=5.86      $ matches XVp47

XVp48    fine48  sp      fine48  vdd  sky130_fd_pr__pfet_01v8_lvt w=2.69 l=0.35
+ ad=0.780 as=0.780 pd=5.96 ps=5.96      $ 5.78 fF on to off
XVn48    fine48  sn      fine48  vdd  sky130_fd_pr__pfet_01v8_lvt w=2.69 l=0.35
+ ad=0.780 as=0.780 pd=5.96 ps=5.96      $ matches XVp48

XVp49    fine49  sp      fine49  vdd  sky130_fd_pr__pfet_01v8_lvt w=2.75 l=0.35
+ ad=0.797 as=0.797 pd=6.08 ps=6.08      $ 5.91 fF on to off
XVn49    fine49  sn      fine49  vdd  sky130_fd_pr__pfet_01v8_lvt w=2.75 l=0.35
+ ad=0.797 as=0.797 pd=6.08 ps=6.08      $ matches XVp49

XVp50    fine50  sp      fine50  vdd  sky130_fd_pr__pfet_01v8_lvt w=2.81 l=0.35
+ ad=0.815 as=0.815 pd=6.20 ps=6.20      $ 6.04 fF on to off
XVn50    fine50  sn      fine50  vdd  sky130_fd_pr__pfet_01v8_lvt w=2.81 l=0.35
+ ad=0.815 as=0.815 pd=6.20 ps=6.20      $ matches XVp50

XVp51    fine51  sp      fine51  vdd  sky130_fd_pr__pfet_01v8_lvt w=2.86 l=0.35
+ ad=0.829 as=0.829 pd=6.30 ps=6.30      $ 6.15 fF on to off
XVn51    fine51  sn      fine51  vdd  sky130_fd_pr__pfet_01v8_lvt w=2.86 l=0.35
+ ad=0.829 as=0.829 pd=6.30 ps=6.30      $ matches XVp51

XVp52    fine52  sp      fine52  vdd  sky130_fd_pr__pfet_01v8_lvt w=2.91 l=0.35
+ ad=0.844 as=0.844 pd=6.40 ps=6.40      $ 6.26 fF on to off
XVn52    fine52  sn      fine52  vdd  sky130_fd_pr__pfet_01v8_lvt w=2.91 l=0.35
+ ad=0.844 as=0.844 pd=6.40 ps=6.40      $ matches XVp52

XVp53    fine53  sp      fine53  vdd  sky130_fd_pr__pfet_01v8_lvt w=2.99 l=0.35
+ ad=0.867 as=0.867 pd=6.56 ps=6.56      $ 6.43 fF on to off
XVn53    fine53  sn      fine53  vdd  sky130_fd_pr__pfet_01v8_lvt w=2.99 l=0.35
+ ad=0.867 as=0.867 pd=6.56 ps=6.56      $ matches XVp53

XVp54    fine54  sp      fine54  vdd  sky130_fd_pr__pfet_01v8_lvt w=3.05 l=0.35
+ ad=0.885 as=0.885 pd=6.68 ps=6.68      $ 6.56 fF on to off
XVn54    fine54  sn      fine54  vdd  sky130_fd_pr__pfet_01v8_lvt w=3.05 l=0.35
+ ad=0.885 as=0.885 pd=6.68 ps=6.68      $ matches XVp54

XVp55    fine55  sp      fine55  vdd  sky130_fd_pr__pfet_01v8_lvt w=3.12 l=0.35
+ ad=0.905 as=0.905 pd=6.82 ps=6.82      $ 6.71 fF on to off
XVn55    fine55  sn      fine55  vdd  sky130_fd_pr__pfet_01v8_lvt w=3.12 l=0.35
+ ad=0.905 as=0.905 pd=6.82 ps=6.82      $ matches XVp55

XVp56    fine56  sp      fine56  vdd  sky130_fd_pr__pfet_01v8_lvt w=3.19 l=0.35
+ ad=0.925 as=0.925 pd=6.96 ps=6.96      $ 6.86 fF on to off
XVn56    fine56  sn      fine56  vdd  sky130_fd_pr__pfet_01v8_lvt w=3.19 l=0.35
+ ad=0.925 as=0.925 pd=6.96 ps=6.96      $ matches XVp56

XVp57    fine57  sp      fine57  vdd  sky130_fd_pr__pfet_01v8_lvt w=3.27 l=0.35
+ ad=0.948 as=0.948 pd=7.12 ps=7.12      $ 7.03 fF on to off
XVn57    fine57  sn      fine57  vdd  sky130_fd_pr__pfet_01v8_lvt w=3.27 l=0.35
+ ad=0.948 as=0.948 pd=7.12 ps=7.12      $ matches XVp57

XVp58    fine58  sp      fine58  vdd  sky130_fd_pr__pfet_01v8_lvt w=3.34 l=0.35
+ ad=0.969 as=0.969 pd=7.26 ps=7.26      $ 7.18 fF on to off
XVn58    fine58  sn      fine58  vdd  sky130_fd_pr__pfet_01v8_lvt w=3.34 l=0.35
+ ad=0.969 as=0.969 pd=7.26 ps=7.26      $ matches XVp58

XVp59    fine59  sp      fine59  vdd  sky130_fd_pr__pfet_01v8_lvt w=3.42 l=0.35
+ ad=0.992 as=0.992 pd=7.42 ps=7.42      $ 7.35 fF on to off
XVn59    fine59  sn      fine59  vdd  sky130_fd_pr__pfet_01v8_lvt w=3.42 l=0.35
+ ad=0.992 as=0.992 pd=7.42 ps=7.42      $ matches XVp59

XVp60    fine60  sp      fine60  vdd  sky130_fd_pr__pfet_01v8_lvt w=3.50 l=0.35
+ ad=1.015 as=1.015 pd=7.58 ps=7.58      $ 7.52 fF on to off
XVn60    fine60  sn      fine60  vdd  sky130_fd_pr__pfet_01v8_lvt w=3.50 l=0.35
+ ad=1.015 as=1.015 pd=7.58 ps=7.58      $ matches XVp60

XVp61    fine61  sp      fine61  vdd  sky130_fd_pr__pfet_01v8_lvt w=3.58 l=0.35
+ ad=1.038 as=1.038 pd=7.74 ps=7.74      $ 7.70 fF on to off
XVn61    fine61  sn      fine61  vdd  sky130_fd_pr__pfet_01v8_lvt w=3.58 l=0.35
+ ad=1.038 as=1.038 pd=7.74 ps=7.74      $ matches XVp61

XVp62    fine62  sp      fine62  vdd  sky130_fd_pr__pfet_01v8_lvt w=3.67 l=0.35
+ ad=1.064 as=1.064 pd=7.92 ps=7.92      $ 7.89 fF on to off
XVn62    fine62  sn      fine62  vdd  sky130_fd_pr__pfet_01v8_lvt w=3.67 l=0.35
+ ad=1.064 as=1.064 pd=7.92 ps=7.92      $ matches XVp62

XVp63    fine63  sp      fine63  vdd  sky130_fd_pr__pfet_01v8_lvt w=3.77 l=0.35
+ ad=1.093 as=1.093 pd=8.12 ps=8.12      $ 8.11 fF on to off
XVn63    fine63  sn      fine63  vdd  sky130_fd_pr__pfet_01v8_lvt w=3.77 l=0.35
+ ad=1.093 as=1.093 pd=8.12 ps=8.12      $ matches XVp63
* units end

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------

Cwsp  sp      vss  30f $ wire estimate, bus along 64 units
Cwsn  sn      vss  30f $ wire estimate, bus along 64 units
Cwss  sp      sn    5f $ wire estimate, buses side by side
Cwtp  tankp   vss   5f $ wire estimate
Cwtn  tankn   vss   5f $ wire estimate
Cwib  ib_fine vss  10f $ wire estimate, gates of both tails

.ends fine_pair
