* ==============================================================================
* out_buffer.spice          resistor-loaded CML output stage from the tank
* ==============================================================================

.subckt out_buffer tankp tankn outp outn ib_buf vdd vss

* ------------------------------------------------------------------------------
* Tail mirror
* ------------------------------------------------------------------------------
* The tail is 24 fingers of the reference device, so 50 uA at ib_buf gives
* 1.2 mA.  L = 0.5 um keeps the ratio within a few percent as the tail drain
* moves with the tank common mode.

XMref  ib_buf ib_buf vss    vss sky130_fd_pr__nfet_01v8 w=2  l=0.5 nf=1
+      ad=0.58  as=0.58  pd=4.58  ps=4.58              $ 25 uA/um, gm/ID 6
XMtail tail   ib_buf vss    vss sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=24
+      ad=6.96  as=7.54  pd=61.9  ps=67.0              $ 24 x reference, 1.2 mA

* ------------------------------------------------------------------------------
* Input pair
* ------------------------------------------------------------------------------
* Gates sit at the tank common mode (vdd).  The tankp device drives outn, so
* outp - outn is in phase with tankp - tankn.

XM1    outn   tankp  tail   vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4
+      ad=1.74  as=2.32  pd=14.6  ps=19.5              $ 50 uA/um at balance, Cgg 10 fF
XM2    outp   tankn  tail   vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4
+      ad=1.74  as=2.32  pd=14.6  ps=19.5              $ matched to XM1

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
Cwinp  tankp  vss    1f                                $ wire estimate
Cwinn  tankn  vss    1f                                $ wire estimate

.ends out_buffer
