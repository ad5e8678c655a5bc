injector.cir -- injection strength with a steady phase error
* ==============================================================================
* injector.cir              injection ratio under a steady frequency offset
* ==============================================================================
.include header.spice
.include spice/ref_rx.spice
.include spice/injector.spice
.include bench/coil.spice

* ------------------------------------------------------------------------------
* Run settings
* ------------------------------------------------------------------------------
* bench/injection_beta.py rewrites this line for each run.
.param fref=125e6 inj=1 w0=0 w1=1 cycles=32 start=2n

.param tref={1/fref} tstop={cycles*tref}
.csparam tref={tref} tstop={tstop} supply={vdd}

* ------------------------------------------------------------------------------
* Stand-in oscillator
* ------------------------------------------------------------------------------
* It has no band bank, so its frequency moves with the corner. A PMOS mirror
* from a bench reference feeds the coil's centre tap, so the tank rests at
* the pair's gate-source voltage as in dco_core.
.subckt standin tankp tankn ct vdd vss
xpa     tankp tankn vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=58.8 ps=70.6  $ common mode near 0.78 V in oscillation at tt
xpb     tankn tankp vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=58.8 ps=70.6
xsrc    ct    pbias vdd vdd sky130_fd_pr__pfet_01v8 w=400 l=0.5 nf=40 ad=58 as=60 pd=430 ps=450         $ 4 mA at 40:1
xdiode  pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
Iref    pbias vss  100u
xctank  tankp tankn sky130_fd_pr__cap_mim_m3_1 w=26.8 l=26.8                                     $ tank near 4 GHz with the pair's load
Cwtp    tankp vss  10f   $ wire estimate
Cwtn    tankn vss  10f   $ wire estimate
Cwct    ct    vss  10f   $ wire estimate
Cwpb    pbias vss  5f    $ wire estimate
.ends standin

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
Vdd     vdd   0  {vdd}
Vddi    vddi  0  {vdd}
Vref    refs  0  pulse(0 {vdd} {start} 100p 100p {tref/2-100p} {tref})
Rref    refs  ref  50

Ven     inj_en 0 {inj*vdd}
Vw0     width0 0 {w0*vdd}
Vw1     width1 0 {w1*vdd}

* ------------------------------------------------------------------------------
* Tank
* ------------------------------------------------------------------------------
xcoil   tankp tankn ct 0 coil
xosc    tankp tankn ct vdd 0 standin
Cdivp   tankp 0  25f    $ div2 input load
Cdivn   tankn 0  25f
Cbufp   tankp 0  30f    $ out_buffer input load
Cbufn   tankn 0  30f
Cwtp    tankp 0  30f    $ wire estimate, tank bus
Cwtn    tankn 0  30f    $ wire estimate, tank bus

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
xrx     ref ref_clk clk_logic vddi 0 ref_rx
xinj    ref_clk tankp tankn ct inj_en width0 width1 vddi 0 injector
Cstrobe ref_clk   0  15f    $ bbpd strobe replica input
Cdiv16  ref_clk   0  5f     $ div16 reference input
Cwref   ref_clk   0  20f    $ wire estimate, reference bus
Clogic  clk_logic 0  30f    $ logic clock tree

.ic v(tankp)=1.0 v(tankn)=0.6
.options method=trap

.control
save all @m.xinj.xsw.msky130_fd_pr__nfet_03v3_nvt[vth]
tran 1p $&tstop 0 5p
meas tran idd_i avg i(vddi) from=$&tref to=$&tstop
meas tran idd_o avg i(vdd) from=$&tref to=$&tstop
let p_inj = -idd_i*supply
echo "injector_power_w" $&p_inj
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(tankp)-v(tankn) v(xinj.gate) v(ref) v(ref_clk) v(clk_logic) (v(tankp)+v(tankn))/2 @m.xinj.xsw.msky130_fd_pr__nfet_03v3_nvt[vth]
.endc
.end
