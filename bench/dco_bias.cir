* dco_bias.cir: bias start-up from a supply ramp and its reference currents
.include header.spice
.include spice/bias.spice

* ==============================================================================
* Codes and supply
* ==============================================================================
.param gain=8
.param ramp=1u

Vdd    vdd  0  PWL(0 0 {ramp} {vdd})
Vss    vss  0  0

* Gain bits through 1 kohm, edges of 100 ps
.param g0={floor(gain/1)%2} g1={floor(gain/2)%2} g2={floor(gain/4)%2} g3={floor(gain/8)%2}
Vg0    gs0  0  PWL(0 0 {ramp} 0 {ramp+100p} {g0*vdd})
Vg1    gs1  0  PWL(0 0 {ramp} 0 {ramp+100p} {g1*vdd})
Vg2    gs2  0  PWL(0 0 {ramp} 0 {ramp+100p} {g2*vdd})
Vg3    gs3  0  PWL(0 0 {ramp} 0 {ramp+100p} {g3*vdd})
Rg0    gs0  gain0  1k
Rg1    gs1  gain1  1k
Rg2    gs2  gain2  1k
Rg3    gs3  gain3  1k

* ==============================================================================
* Bias with the diode loads of its blocks
* ==============================================================================
Xbias  vdd vss ib_core ib_fine ib_buf ib_div ib_tap gain0 gain1 gain2 gain3 bias

* Each load is a diode like the mirror input of its block, metered by a 0 V source
Vmc    ib_core  lc  0
Vmf    ib_fine  lf  0
Vmb    ib_buf   lb  0
Vmd    ib_div   ld  0
Vmt    ib_tap   lt  0
XLC    lc  lc  vss  vss  sky130_fd_pr__nfet_01v8  w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLF    lf  lf  vss  vss  sky130_fd_pr__nfet_01v8  w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLB    lb  lb  vss  vss  sky130_fd_pr__nfet_01v8  w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLD    ld  ld  vss  vss  sky130_fd_pr__nfet_01v8  w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLT    lt  lt  vss  vss  sky130_fd_pr__nfet_01v8  w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ==============================================================================
* Run and measures
* ==============================================================================
.options method=trap
.tran 1n 3u
.meas tran i_core  avg i(Vmc) from=2.5u to=3u
.meas tran i_fine  avg i(Vmf) from=2.5u to=3u
.meas tran i_buf   avg i(Vmb) from=2.5u to=3u
.meas tran i_div   avg i(Vmd) from=2.5u to=3u
.meas tran i_tap   avg i(Vmt) from=2.5u to=3u
.meas tran i_vdd   avg i(Vdd) from=2.5u to=3u
.meas tran p_bias  param='-i_vdd*vdd'
.meas tran v_nb    avg v(xbias.nb) from=2.5u to=3u
.meas tran v_kick  avg v(xbias.kick) from=2.5u to=3u
.meas tran t_start when i(Vmc)=25u rise=1
.end
