* ==============================================================================
* out_buffer.spice          resistor-loaded CML output stage from the tank
* ==============================================================================

.subckt out_buffer tankp tankn outp outn ib_buf vdd vss

* ------------------------------------------------------------------------------
* Tail mirror
* ------------------------------------------------------------------------------
* The tail is 25 fingers of the reference device, so 50 uA at ib_buf gives
* 1.25 mA.  L = 0.5 um keeps the ratio within a few percent as the tail drain
* moves with the gate bias over the corners.

XMref  ib_buf ib_buf vss    vss sky130_fd_pr__nfet_01v8 w=2  l=0.5 nf=1
+      ad=0.58  as=0.58  pd=4.58  ps=4.58              $ 25 uA/um, gm/ID 6
XMtail tail   ib_buf vss    vss sky130_fd_pr__nfet_01v8 w=50 l=0.5 nf=25
+      ad=7.54  as=7.54  pd=67.0  ps=67.0              $ 25 x reference, 1.25 mA

* ------------------------------------------------------------------------------
* Tank coupling and gate bias
* ------------------------------------------------------------------------------
* The gates are coupled through MIM capacitors and held at 5/6 of vdd, above
* the tank's 0.64 of vdd, which leaves the tail 0.4 V or more at ss cold and
* the pair in saturation at the low output.  The bottom plates face the tank.

XCin1  tankp  gp     sky130_fd_pr__cap_mim_m3_1 w=11 l=11     $ 250 fF, 0.92 of the tank swing reaches the gate
XCin2  tankn  gn     sky130_fd_pr__cap_mim_m3_1 w=11 l=11     $ matched to XCin1
XRb1   vdd    vb     vss    sky130_fd_pr__res_xhigh_po w=0.35 l=6.0   $ one of six equal units, about 34 kohm
XRb2   vb     vb2    vss    sky130_fd_pr__res_xhigh_po w=0.35 l=6.0   $ 9 uA through the divider
XRb3   vb2    vb3    vss    sky130_fd_pr__res_xhigh_po w=0.35 l=6.0
XRb4   vb3    vb4    vss    sky130_fd_pr__res_xhigh_po w=0.35 l=6.0
XRb5   vb4    vb5    vss    sky130_fd_pr__res_xhigh_po w=0.35 l=6.0
XRb6   vb5    vss    vss    sky130_fd_pr__res_xhigh_po w=0.35 l=6.0
XRg1   vb     gp     vss    sky130_fd_pr__res_xhigh_po w=0.35 l=12    $ 68 kohm, light loss on the tank
XRg2   vb     gn     vss    sky130_fd_pr__res_xhigh_po w=0.35 l=12

* ------------------------------------------------------------------------------
* Input pair
* ------------------------------------------------------------------------------
* The tankp device drives outn, so outp - outn is in phase with tankp - tankn.

XM1    outn   gp     tail   vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=4
+      ad=2.03  as=2.71  pd=17.0  ps=22.8              $ 45 uA/um at balance, Cgg 11 fF
XM2    outp   gn     tail   vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=4
+      ad=2.03  as=2.71  pd=17.0  ps=22.8              $ matched to XM1

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------

XR1    vdd    outn   vss    sky130_fd_pr__res_high_po w=2.85 l=2.25   $ 400 ohm, 0.48 V swing
XR2    vdd    outp   vss    sky130_fd_pr__res_high_po w=2.85 l=2.25   $ matched to XR1

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

Cwoutp outp   vss    3f                                $ wire estimate
Cwoutn outn   vss    3f                                $ wire estimate
Cwtail tail   vss    2f                                $ wire estimate
Cwib   ib_buf vss    2f                                $ wire estimate
Cwinp  tankp  vss    6f                                $ wire estimate, bottom plate and route
Cwinn  tankn  vss    6f                                $ wire estimate, bottom plate and route
Cwgp   gp     vss    1f                                $ wire estimate
Cwgn   gn     vss    1f                                $ wire estimate
Cwvb   vb     vss    1f                                $ wire estimate

.ends out_buffer
