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

XMbp  tankp   tankn   sp      vss  sky130_fd_pr__nfet_01v8 w=35.0 l=0.15 nf=10
+ ad=5.07 as=6.09 pd=37.9 ps=45.5       $ gm/ID 10 at 0.9 mA, 25.9 uA/um at tt
XMbn  tankn   tankp   sn      vss  sky130_fd_pr__nfet_01v8 w=35.0 l=0.15 nf=10
+ ad=5.07 as=6.09 pd=37.9 ps=45.5       $ matches XMbp

XMref ib_fine ib_fine vss     vss  sky130_fd_pr__nfet_01v8 w=3.7 l=0.5 nf=1
+ ad=1.07 as=1.07 pd=7.98 ps=7.98       $ gm/ID 8 at 50 uA, 13.5 uA/um
XMtp  sp      ib_fine vss     vss  sky130_fd_pr__nfet_01v8 w=66.6 l=0.5 nf=18
+ ad=9.66 as=10.7 pd=71.8 ps=79.8       $ 18 fingers of XMref, 0.9 mA
XMtn  sn      ib_fine vss     vss  sky130_fd_pr__nfet_01v8 w=66.6 l=0.5 nf=18
+ ad=9.66 as=10.7 pd=71.8 ps=79.8       $ 18 fingers of XMref, 0.9 mA

* fixed source capacitance
XCfix sp      sn      sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 $ tops Cs(0) up to 149 fF

* ------------------------------------------------------------------------------
* Varactor array
* ------------------------------------------------------------------------------
* Each unit is a varactor pair with its gates on sp and sn and its wells on
* a local control node, which an inverter pulls low when fine is high.  The
* well sits on the control node so that its junction capacitance stays out
* of Cs.  Unit k adds Cs(k+1) - Cs(k), with 1/Cs falling linearly from code
* 0 (149 fF) to code 64 (358 fF), so every unit moves the tank by the same
* amount.  The widths come from the varactor C-V at 4 GHz with the gate at
* the 0.97 V source level of tt.

XMin0   ctl0   fine0   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42     $ minimum, drives wells only
XMip0   ctl0   fine0   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.244 as=0.244 pd=2.26 ps=2.26     $ twice XMin for equal drive
XVp0    sp      ctl0   vss  sky130_fd_pr__cap_var_lvt w=1.29 l=0.3 $ 2.74 fF on to off
XVn0    sn      ctl0   vss  sky130_fd_pr__cap_var_lvt w=1.29 l=0.3 $ matches XVp0

XMin1   ctl1   fine1   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42     $ minimum, drives wells only
XMip1   ctl1   fine1   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.244 as=0.244 pd=2.26 ps=2.26     $ twice XMin for equal drive
XVp1    sp      ctl1   vss  sky130_fd_pr__cap_var_lvt w=1.32 l=0.3 $ 2.79 fF on to off
XVn1    sn      ctl1   vss  sky130_fd_pr__cap_var_lvt w=1.32 l=0.3 $ matches XVp1

XMin2   ctl2   fine2   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42     $ minimum, drives wells only
XMip2   ctl2   fine2   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.244 as=0.244 pd=2.26 ps=2.26     $ twice XMin for equal drive
XVp2    sp      ctl2   vss  sky130_fd_pr__cap_var_lvt w=1.34 l=0.3 $ 2.84 fF on to off
XVn2    sn      ctl2   vss  sky130_fd_pr__cap_var_lvt w=1.34 l=0.3 $ matches XVp2

XMin3   ctl3   fine3   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42     $ minimum, drives wells only
XMip3   ctl3   fine3   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.244 as=0.244 pd=2.26 ps=2.26     $ twice XMin for equal drive
XVp3    sp      ctl3   vss  sky130_fd_pr__cap_var_lvt w=1.37 l=0.3 $ 2.90 fF on to off
XVn3    sn      ctl3   vss  sky130_fd_pr__cap_var_lvt w=1.37 l=0.3 $ matches XVp3

XMin4   ctl4   fine4   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42     $ minimum, drives wells only
XMip4   ctl4   fine4   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.244 as=0.244 pd=2.26 ps=2.26     $ twice XMin for equal drive
XVp4    sp      ctl4   vss  sky130_fd_pr__cap_var_lvt w=1.40 l=0.3 $ 2.95 fF on to off
XVn4    sn      ctl4   vss  sky130_fd_pr__cap_var_lvt w=1.40 l=0.3 $ matches XVp4

XMin5   ctl5   fine5   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42     $ minimum, drives wells only
XMip5   ctl5   fine5   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.244 as=0.244 pd=2.26 ps=2.26     $ twice XMin for equal drive
XVp5    sp      ctl5   vss  sky130_fd_pr__cap_var_lvt w=1.42 l=0.3 $ 3.01 fF on to off
XVn5    sn      ctl5   vss  sky130_fd_pr__cap_var_lvt w=1.42 l=0.3 $ matches XVp5

XMin6   ctl6   fine6   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42     $ minimum, drives wells only
XMip6   ctl6   fine6   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.244 as=0.244 pd=2.26 ps=2.26     $ twice XMin for equal drive
XVp6    sp      ctl6   vss  sky130_fd_pr__cap_var_lvt w=1.45 l=0.3 $ 3.07 fF on to off
XVn6    sn      ctl6   vss  sky130_fd_pr__cap_var_lvt w=1.45 l=0.3 $ matches XVp6

XMin7   ctl7   fine7   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42     $ minimum, drives wells only
XMip7   ctl7   fine7   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.244 as=0.244 pd=2.26 ps=2.26     $ twice XMin for equal drive
XVp7    sp      ctl7   vss  sky130_fd_pr__cap_var_lvt w=1.48 l=0.3 $ 3.13 fF on to off
XVn7    sn      ctl7   vss  sky130_fd_pr__cap_var_lvt w=1.48 l=0.3 $ matches XVp7

XMin8   ctl8   fine8   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42     $ minimum, drives wells only
XMip8   ctl8   fine8   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.244 as=0.244 pd=2.26 ps=2.26     $ twice XMin for equal drive
XVp8    sp      ctl8   vss  sky130_fd_pr__cap_var_lvt w=1.51 l=0.3 $ 3.19 fF on to off
XVn8    sn      ctl8   vss  sky130_fd_pr__cap_var_lvt w=1.51 l=0.3 $ matches XVp8

XMin9   ctl9   fine9   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42     $ minimum, drives wells only
XMip9   ctl9   fine9   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.244 as=0.244 pd=2.26 ps=2.26     $ twice XMin for equal drive
XVp9    sp      ctl9   vss  sky130_fd_pr__cap_var_lvt w=1.54 l=0.3 $ 3.26 fF on to off
XVn9    sn      ctl9   vss  sky130_fd_pr__cap_var_lvt w=1.54 l=0.3 $ matches XVp9

XMin10  ctl10  fine10  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42     $ minimum, drives wells only
XMip10  ctl10  fine10  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.244 as=0.244 pd=2.26 ps=2.26     $ twice XMin for equal drive
XVp10   sp      ctl10  vss  sky130_fd_pr__cap_var_lvt w=1.58 l=0.3 $ 3.32 fF on to off
XVn10   sn      ctl10  vss  sky130_fd_pr__cap_var_lvt w=1.58 l=0.3 $ matches XVp10

XMin11  ctl11  fine11  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42     $ minimum, drives wells only
XMip11  ctl11  fine11  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.244 as=0.244 pd=2.26 ps=2.26     $ twice XMin for equal drive
XVp11   sp      ctl11  vss  sky130_fd_pr__cap_var_lvt w=1.61 l=0.3 $ 3.39 fF on to off
XVn11   sn      ctl11  vss  sky130_fd_pr__cap_var_lvt w=1.61 l=0.3 $ matches XVp11

XMin12  ctl12  fine12  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42     $ minimum, drives wells only
XMip12  ctl12  fine12  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.244 as=0.244 pd=2.26 ps=2.26     $ twice XMin for equal drive
XVp12   sp      ctl12  vss  sky130_fd_pr__cap_var_lvt w=1.64 l=0.3 $ 3.46 fF on to off
XVn12   sn      ctl12  vss  sky130_fd_pr__cap_var_lvt w=1.64 l=0.3 $ matches XVp12

XMin13  ctl13  fine13  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42     $ minimum, drives wells only
XMip13  ctl13  fine13  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.244 as=0.244 pd=2.26 ps=2.26     $ twice XMin for equal drive
XVp13   sp      ctl13  vss  sky130_fd_pr__cap_var_lvt w=1.68 l=0.3 $ 3.53 fF on to off
XVn13   sn      ctl13  vss  sky130_fd_pr__cap_var_lvt w=1.68 l=0.3 $ matches XVp13

XMin14  ctl14  fine14  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42     $ minimum, drives wells only
XMip14  ctl14  fine14  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.244 as=0.244 pd=2.26 ps=2.26     $ twice XMin for equal drive
XVp14   sp      ctl14  vss  sky130_fd_pr__cap_var_lvt w=1.72 l=0.3 $ 3.61 fF on to off
XVn14   sn      ctl14  vss  sky130_fd_pr__cap_var_lvt w=1.72 l=0.3 $ matches XVp14

XMin15  ctl15  fine15  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42     $ minimum, drives wells only
XMip15  ctl15  fine15  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.244 as=0.244 pd=2.26 ps=2.26     $ twice XMin for equal drive
XVp15   sp      ctl15  vss  sky130_fd_pr__cap_var_lvt w=1.75 l=0.3 $ 3.68 fF on to off
XVn15   sn      ctl15  vss  sky130_fd_pr__cap_var_lvt w=1.75 l=0.3 $ matches XVp15

XMin16  ctl16  fine16  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42     $ minimum, drives wells only
XMip16  ctl16  fine16  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.244 as=0.244 pd=2.26 ps=2.26     $ twice XMin for equal drive
XVp16   sp      ctl16  vss  sky130_fd_pr__cap_var_lvt w=1.79 l=0.3 $ 3.76 fF on to off
XVn16   sn      ctl16  vss  sky130_fd_pr__cap_var_lvt w=1.79 l=0.3 $ matches XVp16

XMin17  ctl17  fine17  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42     $ minimum, drives wells only
XMip17  ctl17  fine17  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.244 as=0.244 pd=2.26 ps=2.26     $ twice XMin for equal drive
XVp17   sp      ctl17  vss  sky130_fd_pr__cap_var_lvt w=1.83 l=0.3 $ 3.84 fF on to off
XVn17   sn      ctl17  vss  sky130_fd_pr__cap_var_lvt w=1.83 l=0.3 $ matches XVp17

XMin18  ctl18  fine18  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42     $ minimum, drives wells only
XMip18  ctl18  fine18  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.244 as=0.244 pd=2.26 ps=2.26     $ twice XMin for equal drive
XVp18   sp      ctl18  vss  sky130_fd_pr__cap_var_lvt w=1.87 l=0.3 $ 3.93 fF on to off
XVn18   sn      ctl18  vss  sky130_fd_pr__cap_var_lvt w=1.87 l=0.3 $ matches XVp18

XMin19  ctl19  fine19  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42     $ minimum, drives wells only
XMip19  ctl19  fine19  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.244 as=0.244 pd=2.26 ps=2.26     $ twice XMin for equal drive
XVp19   sp      ctl19  vss  sky130_fd_pr__cap_var_lvt w=1.92 l=0.3 $ 4.02 fF on to off
XVn19   sn      ctl19  vss  sky130_fd_pr__cap_var_lvt w=1.92 l=0.3 $ matches XVp19

XMin20  ctl20  fine20  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42     $ minimum, drives wells only
XMip20  ctl20  fine20  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.244 as=0.244 pd=2.26 ps=2.26     $ twice XMin for equal drive
XVp20   sp      ctl20  vss  sky130_fd_pr__cap_var_lvt w=1.96 l=0.3 $ 4.11 fF on to off
XVn20   sn      ctl20  vss  sky130_fd_pr__cap_var_lvt w=1.96 l=0.3 $ matches XVp20

XMin21  ctl21  fine21  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42     $ minimum, drives wells only
XMip21  ctl21  fine21  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.244 as=0.244 pd=2.26 ps=2.26     $ twice XMin for equal drive
XVp21   sp      ctl21  vss  sky130_fd_pr__cap_var_lvt w=2.01 l=0.3 $ 4.20 fF on to off
XVn21   sn      ctl21  vss  sky130_fd_pr__cap_var_lvt w=2.01 l=0.3 $ matches XVp21

XMin22  ctl22  fine22  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42     $ minimum, drives wells only
XMip22  ctl22  fine22  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.244 as=0.244 pd=2.26 ps=2.26     $ twice XMin for equal drive
XVp22   sp      ctl22  vss  sky130_fd_pr__cap_var_lvt w=2.06 l=0.3 $ 4.30 fF on to off
XVn22   sn      ctl22  vss  sky130_fd_pr__cap_var_lvt w=2.06 l=0.3 $ matches XVp22

XMin23  ctl23  fine23  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42     $ minimum, drives wells only
XMip23  ctl23  fine23  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.244 as=0.244 pd=2.26 ps=2.26     $ twice XMin for equal drive
XVp23   sp      ctl23  vss  sky130_fd_pr__cap_var_lvt w=2.11 l=0.3 $ 4.40 fF on to off
XVn23   sn      ctl23  vss  sky130_fd_pr__cap_var_lvt w=2.11 l=0.3 $ matches XVp23

XMin24  ctl24  fine24  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42     $ minimum, drives wells only
XMip24  ctl24  fine24  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.244 as=0.244 pd=2.26 ps=2.26     $ twice XMin for equal drive
XVp24   sp      ctl24  vss  sky130_fd_pr__cap_var_lvt w=2.16 l=0.3 $ 4.50 fF on to off
XVn24   sn      ctl24  vss  sky130_fd_pr__cap_var_lvt w=2.16 l=0.3 $ matches XVp24

XMin25  ctl25  fine25  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42     $ minimum, drives wells only
XMip25  ctl25  fine25  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.244 as=0.244 pd=2.26 ps=2.26     $ twice XMin for equal drive
XVp25   sp      ctl25  vss  sky130_fd_pr__cap_var_lvt w=2.21 l=0.3 $ 4.61 fF on to off
XVn25   sn      ctl25  vss  sky130_fd_pr__cap_var_lvt w=2.21 l=0.3 $ matches XVp25

XMin26  ctl26  fine26  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42     $ minimum, drives wells only
XMip26  ctl26  fine26  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.244 as=0.244 pd=2.26 ps=2.26     $ twice XMin for equal drive
XVp26   sp      ctl26  vss  sky130_fd_pr__cap_var_lvt w=2.27 l=0.3 $ 4.72 fF on to off
XVn26   sn      ctl26  vss  sky130_fd_pr__cap_var_lvt w=2.27 l=0.3 $ matches XVp26

XMin27  ctl27  fine27  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42     $ minimum, drives wells only
XMip27  ctl27  fine27  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.244 as=0.244 pd=2.26 ps=2.26     $ twice XMin for equal drive
XVp27   sp      ctl27  vss  sky130_fd_pr__cap_var_lvt w=2.32 l=0.3 $ 4.84 fF on to off
XVn27   sn      ctl27  vss  sky130_fd_pr__cap_var_lvt w=2.32 l=0.3 $ matches XVp27

XMin28  ctl28  fine28  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42     $ minimum, drives wells only
XMip28  ctl28  fine28  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.244 as=0.244 pd=2.26 ps=2.26     $ twice XMin for equal drive
XVp28   sp      ctl28  vss  sky130_fd_pr__cap_var_lvt w=2.38 l=0.3 $ 4.96 fF on to off
XVn28   sn      ctl28  vss  sky130_fd_pr__cap_var_lvt w=2.38 l=0.3 $ matches XVp28

XMin29  ctl29  fine29  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42     $ minimum, drives wells only
XMip29  ctl29  fine29  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.244 as=0.244 pd=2.26 ps=2.26     $ twice XMin for equal drive
XVp29   sp      ctl29  vss  sky130_fd_pr__cap_var_lvt w=2.44 l=0.3 $ 5.08 fF on to off
XVn29   sn      ctl29  vss  sky130_fd_pr__cap_var_lvt w=2.44 l=0.3 $ matches XVp29

XMin30  ctl30  fine30  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42     $ minimum, drives wells only
XMip30  ctl30  fine30  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.244 as=0.244 pd=2.26 ps=2.26     $ twice XMin for equal drive
XVp30   sp      ctl30  vss  sky130_fd_pr__cap_var_lvt w=2.51 l=0.3 $ 5.21 fF on to off
XVn30   sn      ctl30  vss  sky130_fd_pr__cap_var_lvt w=2.51 l=0.3 $ matches XVp30

XMin31  ctl31  fine31  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42     $ minimum, drives wells only
XMip31  ctl31  fine31  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.244 as=0.244 pd=2.26 ps=2.26     $ twice XMin for equal drive
XVp31   sp      ctl31  vss  sky130_fd_pr__cap_var_lvt w=2.57 l=0.3 $ 5.34 fF on to off
XVn31   sn      ctl31  vss  sky130_fd_pr__cap_var_lvt w=2.57 l=0.3 $ matches XVp31

XMin32  ctl32  fine32  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42     $ minimum, drives wells only
XMip32  ctl32  fine32  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.244 as=0.244 pd=2.26 ps=2.26     $ twice XMin for equal drive
XVp32   sp      ctl32  vss  sky130_fd_pr__cap_var_lvt w=2.64 l=0.3 $ 5.48 fF on to off
XVn32   sn      ctl32  vss  sky130_fd_pr__cap_var_lvt w=2.64 l=0.3 $ matches XVp32

XMin33  ctl33  fine33  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42     $ minimum, drives wells only
XMip33  ctl33  fine33  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.244 as=0.244 pd=2.26 ps=2.26     $ twice XMin for equal drive
XVp33   sp      ctl33  vss  sky130_fd_pr__cap_var_lvt w=2.71 l=0.3 $ 5.63 fF on to off
XVn33   sn      ctl33  vss  sky130_fd_pr__cap_var_lvt w=2.71 l=0.3 $ matches XVp33

XMin34  ctl34  fine34  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42     $ minimum, drives wells only
XMip34  ctl34  fine34  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.244 as=0.244 pd=2.26 ps=2.26     $ twice XMin for equal drive
XVp34   sp      ctl34  vss  sky130_fd_pr__cap_var_lvt w=2.79 l=0.3 $ 5.78 fF on to off
XVn34   sn      ctl34  vss  sky130_fd_pr__cap_var_lvt w=2.79 l=0.3 $ matches XVp34

XMin35  ctl35  fine35  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42     $ minimum, drives wells only
XMip35  ctl35  fine35  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.244 as=0.244 pd=2.26 ps=2.26     $ twice XMin for equal drive
XVp35   sp      ctl35  vss  sky130_fd_pr__cap_var_lvt w=2.87 l=0.3 $ 5.94 fF on to off
XVn35   sn      ctl35  vss  sky130_fd_pr__cap_var_lvt w=2.87 l=0.3 $ matches XVp35

XMin36  ctl36  fine36  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42     $ minimum, drives wells only
XMip36  ctl36  fine36  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.244 as=0.244 pd=2.26 ps=2.26     $ twice XMin for equal drive
XVp36   sp      ctl36  vss  sky130_fd_pr__cap_var_lvt w=2.95 l=0.3 $ 6.10 fF on to off
XVn36   sn      ctl36  vss  sky130_fd_pr__cap_var_lvt w=2.95 l=0.3 $ matches XVp36

XMin37  ctl37  fine37  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42     $ minimum, drives wells only
XMip37  ctl37  fine37  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.244 as=0.244 pd=2.26 ps=2.26     $ twice XMin for equal drive
XVp37   sp      ctl37  vss  sky130_fd_pr__cap_var_lvt w=3.03 l=0.3 $ 6.27 fF on to off
XVn37   sn      ctl37  vss  sky130_fd_pr__cap_var_lvt w=3.03 l=0.3 $ matches XVp37

XMin38  ctl38  fine38  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42     $ minimum, drives wells only
XMip38  ctl38  fine38  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.244 as=0.244 pd=2.26 ps=2.26     $ twice XMin for equal drive
XVp38   sp      ctl38  vss  sky130_fd_pr__cap_var_lvt w=3.12 l=0.3 $ 6.45 fF on to off
XVn38   sn      ctl38  vss  sky130_fd_pr__cap_var_lvt w=3.12 l=0.3 $ matches XVp38

XMin39  ctl39  fine39  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42     $ minimum, drives wells only
XMip39  ctl39  fine39  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.244 as=0.244 pd=2.26 ps=2.26     $ twice XMin for equal drive
XVp39   sp      ctl39  vss  sky130_fd_pr__cap_var_lvt w=3.21 l=0.3 $ 6.63 fF on to off
XVn39   sn      ctl39  vss  sky130_fd_pr__cap_var_lvt w=3.21 l=0.3 $ matches XVp39

XMin40  ctl40  fine40  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42     $ minimum, drives wells only
XMip40  ctl40  fine40  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.244 as=0.244 pd=2.26 ps=2.26     $ twice XMin for equal drive
XVp40   sp      ctl40  vss  sky130_fd_pr__cap_var_lvt w=3.31 l=0.3 $ 6.83 fF on to off
XVn40   sn      ctl40  vss  sky130_fd_pr__cap_var_lvt w=3.31 l=0.3 $ matches XVp40

XMin41  ctl41  fine41  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42     $ minimum, drives wells only
XMip41  ctl41  fine41  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.244 as=0.244 pd=2.26 ps=2.26     $ twice XMin for equal drive
XVp41   sp      ctl41  vss  sky130_fd_pr__cap_var_lvt w=3.41 l=0.3 $ 7.03 fF on to off
XVn41   sn      ctl41  vss  sky130_fd_pr__cap_var_lvt w=3.41 l=0.3 $ matches XVp41

XMin42  ctl42  fine42  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42     $ minimum, drives wells only
XMip42  ctl42  fine42  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.244 as=0.244 pd=2.26 ps=2.26     $ twice XMin for equal drive
XVp42   sp      ctl42  vss  sky130_fd_pr__cap_var_lvt w=3.52 l=0.3 $ 7.24 fF on to off
XVn42   sn      ctl42  vss  sky130_fd_pr__cap_var_lvt w=3.52 l=0.3 $ matches XVp42

XMin43  ctl43  fine43  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42     $ minimum, drives wells only
XMip43  ctl43  fine43  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.244 as=0.244 pd=2.26 ps=2.26     $ twice XMin for equal drive
XVp43   sp      ctl43  vss  sky130_fd_pr__cap_var_lvt w=3.63 l=0.3 $ 7.46 fF on to off
XVn43   sn      ctl43  vss  sky130_fd_pr__cap_var_lvt w=3.63 l=0.3 $ matches XVp43

XMin44  ctl44  fine44  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42     $ minimum, drives wells only
XMip44  ctl44  fine44  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.244 as=0.244 pd=2.26 ps=2.26     $ twice XMin for equal drive
XVp44   sp      ctl44  vss  sky130_fd_pr__cap_var_lvt w=3.74 l=0.3 $ 7.69 fF on to off
XVn44   sn      ctl44  vss  sky130_fd_pr__cap_var_lvt w=3.74 l=0.3 $ matches XVp44

XMin45  ctl45  fine45  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42     $ minimum, drives wells only
XMip45  ctl45  fine45  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.244 as=0.244 pd=2.26 ps=2.26     $ twice XMin for equal drive
XVp45   sp      ctl45  vss  sky130_fd_pr__cap_var_lvt w=3.86 l=0.3 $ 7.93 fF on to off
XVn45   sn      ctl45  vss  sky130_fd_pr__cap_var_lvt w=3.86 l=0.3 $ matches XVp45

XMin46  ctl46  fine46  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42     $ minimum, drives wells only
XMip46  ctl46  fine46  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.244 as=0.244 pd=2.26 ps=2.26     $ twice XMin for equal drive
XVp46   sp      ctl46  vss  sky130_fd_pr__cap_var_lvt w=3.99 l=0.3 $ 8.18 fF on to off
XVn46   sn      ctl46  vss  sky130_fd_pr__cap_var_lvt w=3.99 l=0.3 $ matches XVp46

XMin47  ctl47  fine47  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42     $ minimum, drives wells only
XMip47  ctl47  fine47  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.244 as=0.244 pd=2.26 ps=2.26     $ twice XMin for equal drive
XVp47   sp      ctl47  vss  sky130_fd_pr__cap_var_lvt w=4.13 l=0.3 $ 8.45 fF on to off
XVn47   sn      ctl47  vss  sky130_fd_pr__cap_var_lvt w=4.13 l=0.3 $ matches XVp47

XMin48  ctl48  fine48  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42     $ minimum, drives wells only
XMip48  ctl48  fine48  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.244 as=0.244 pd=2.26 ps=2.26     $ twice XMin for equal drive
XVp48   sp      ctl48  vss  sky130_fd_pr__cap_var_lvt w=4.27 l=0.3 $ 8.73 fF on to off
XVn48   sn      ctl48  vss  sky130_fd_pr__cap_var_lvt w=4.27 l=0.3 $ matches XVp48

XMin49  ctl49  fine49  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42     $ minimum, drives wells only
XMip49  ctl49  fine49  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.244 as=0.244 pd=2.26 ps=2.26     $ twice XMin for equal drive
XVp49   sp      ctl49  vss  sky130_fd_pr__cap_var_lvt w=4.42 l=0.3 $ 9.02 fF on to off
XVn49   sn      ctl49  vss  sky130_fd_pr__cap_var_lvt w=4.42 l=0.3 $ matches XVp49

XMin50  ctl50  fine50  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42     $ minimum, drives wells only
XMip50  ctl50  fine50  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.244 as=0.244 pd=2.26 ps=2.26     $ twice XMin for equal drive
XVp50   sp      ctl50  vss  sky130_fd_pr__cap_var_lvt w=4.57 l=0.3 $ 9.33 fF on to off
XVn50   sn      ctl50  vss  sky130_fd_pr__cap_var_lvt w=4.57 l=0.3 $ matches XVp50

XMin51  ctl51  fine51  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42     $ minimum, drives wells only
XMip51  ctl51  fine51  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.244 as=0.244 pd=2.26 ps=2.26     $ twice XMin for equal drive
XVp51   sp      ctl51  vss  sky130_fd_pr__cap_var_lvt w=4.74 l=0.3 $ 9.65 fF on to off
XVn51   sn      ctl51  vss  sky130_fd_pr__cap_var_lvt w=4.74 l=0.3 $ matches XVp51

XMin52  ctl52  fine52  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42     $ minimum, drives wells only
XMip52  ctl52  fine52  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.244 as=0.244 pd=2.26 ps=2.26     $ twice XMin for equal drive
XVp52   sp      ctl52  vss  sky130_fd_pr__cap_var_lvt w=4.91 l=0.3 $ 9.99 fF on to off
XVn52   sn      ctl52  vss  sky130_fd_pr__cap_var_lvt w=4.91 l=0.3 $ matches XVp52

XMin53  ctl53  fine53  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42     $ minimum, drives wells only
XMip53  ctl53  fine53  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.244 as=0.244 pd=2.26 ps=2.26     $ twice XMin for equal drive
XVp53   sp      ctl53  vss  sky130_fd_pr__cap_var_lvt w=5.10 l=0.3 $ 10.35 fF on to off
XVn53   sn      ctl53  vss  sky130_fd_pr__cap_var_lvt w=5.10 l=0.3 $ matches XVp53

XMin54  ctl54  fine54  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42     $ minimum, drives wells only
XMip54  ctl54  fine54  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.244 as=0.244 pd=2.26 ps=2.26     $ twice XMin for equal drive
XVp54   sp      ctl54  vss  sky130_fd_pr__cap_var_lvt w=5.30 l=0.3 $ 10.73 fF on to off
XVn54   sn      ctl54  vss  sky130_fd_pr__cap_var_lvt w=5.30 l=0.3 $ matches XVp54

XMin55  ctl55  fine55  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42     $ minimum, drives wells only
XMip55  ctl55  fine55  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.244 as=0.244 pd=2.26 ps=2.26     $ twice XMin for equal drive
XVp55   sp      ctl55  vss  sky130_fd_pr__cap_var_lvt w=5.51 l=0.3 $ 11.12 fF on to off
XVn55   sn      ctl55  vss  sky130_fd_pr__cap_var_lvt w=5.51 l=0.3 $ matches XVp55

XMin56  ctl56  fine56  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42     $ minimum, drives wells only
XMip56  ctl56  fine56  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.244 as=0.244 pd=2.26 ps=2.26     $ twice XMin for equal drive
XVp56   sp      ctl56  vss  sky130_fd_pr__cap_var_lvt w=5.73 l=0.3 $ 11.55 fF on to off
XVn56   sn      ctl56  vss  sky130_fd_pr__cap_var_lvt w=5.73 l=0.3 $ matches XVp56

XMin57  ctl57  fine57  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42     $ minimum, drives wells only
XMip57  ctl57  fine57  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.244 as=0.244 pd=2.26 ps=2.26     $ twice XMin for equal drive
XVp57   sp      ctl57  vss  sky130_fd_pr__cap_var_lvt w=5.96 l=0.3 $ 11.99 fF on to off
XVn57   sn      ctl57  vss  sky130_fd_pr__cap_var_lvt w=5.96 l=0.3 $ matches XVp57

XMin58  ctl58  fine58  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42     $ minimum, drives wells only
XMip58  ctl58  fine58  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.244 as=0.244 pd=2.26 ps=2.26     $ twice XMin for equal drive
XVp58   sp      ctl58  vss  sky130_fd_pr__cap_var_lvt w=6.22 l=0.3 $ 12.47 fF on to off
XVn58   sn      ctl58  vss  sky130_fd_pr__cap_var_lvt w=6.22 l=0.3 $ matches XVp58

XMin59  ctl59  fine59  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42     $ minimum, drives wells only
XMip59  ctl59  fine59  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.244 as=0.244 pd=2.26 ps=2.26     $ twice XMin for equal drive
XVp59   sp      ctl59  vss  sky130_fd_pr__cap_var_lvt w=6.49 l=0.3 $ 12.97 fF on to off
XVn59   sn      ctl59  vss  sky130_fd_pr__cap_var_lvt w=6.49 l=0.3 $ matches XVp59

XMin60  ctl60  fine60  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42     $ minimum, drives wells only
XMip60  ctl60  fine60  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.244 as=0.244 pd=2.26 ps=2.26     $ twice XMin for equal drive
XVp60   sp      ctl60  vss  sky130_fd_pr__cap_var_lvt w=6.78 l=0.3 $ 13.50 fF on to off
XVn60   sn      ctl60  vss  sky130_fd_pr__cap_var_lvt w=6.78 l=0.3 $ matches XVp60

XMin61  ctl61  fine61  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42     $ minimum, drives wells only
XMip61  ctl61  fine61  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.244 as=0.244 pd=2.26 ps=2.26     $ twice XMin for equal drive
XVp61   sp      ctl61  vss  sky130_fd_pr__cap_var_lvt w=7.09 l=0.3 $ 14.07 fF on to off
XVn61   sn      ctl61  vss  sky130_fd_pr__cap_var_lvt w=7.09 l=0.3 $ matches XVp61

XMin62  ctl62  fine62  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42     $ minimum, drives wells only
XMip62  ctl62  fine62  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.244 as=0.244 pd=2.26 ps=2.26     $ twice XMin for equal drive
XVp62   sp      ctl62  vss  sky130_fd_pr__cap_var_lvt w=7.43 l=0.3 $ 14.67 fF on to off
XVn62   sn      ctl62  vss  sky130_fd_pr__cap_var_lvt w=7.43 l=0.3 $ matches XVp62

XMin63  ctl63  fine63  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42     $ minimum, drives wells only
XMip63  ctl63  fine63  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.244 as=0.244 pd=2.26 ps=2.26     $ twice XMin for equal drive
XVp63   sp      ctl63  vss  sky130_fd_pr__cap_var_lvt w=7.80 l=0.3 $ 15.31 fF on to off
XVn63   sn      ctl63  vss  sky130_fd_pr__cap_var_lvt w=7.80 l=0.3 $ matches XVp63

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------

Cwsp  sp      vss  30f $ wire estimate, bus along 64 units
Cwsn  sn      vss  30f $ wire estimate, bus along 64 units
Cwss  sp      sn    5f $ wire estimate, buses side by side
Cwtp  tankp   vss   5f $ wire estimate
Cwtn  tankn   vss   5f $ wire estimate
Cwib  ib_fine vss   5f $ wire estimate

.ends fine_pair
