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
* It has no band bank, so its frequency moves with the corner (3.75 GHz at
* slow to 4.20 GHz at fast). The tail mirror's reference is a bench source.
.subckt standin tankp tankn vdd vss
xpa     tankp tankn tail vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=47 ps=58.8  $ gm near 25 mS a side
xpb     tankn tankp tail vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=47 ps=58.8
xtail   tail  bias vss vss sky130_fd_pr__nfet_01v8 w=110 l=0.5 nf=10 ad=16 as=19 pd=133 ps=160     $ 5.5 mA at 50:1
xdiode  bias  bias vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.5 ad=0.64 as=0.64 pd=5 ps=5
Iref    vdd   bias 110u
xctank  tankp tankn sky130_fd_pr__cap_mim_m3_1 w=26.8 l=26.8                                     $ 1.44 pF across the tank
Cwtp    tankp vss  10f   $ wire estimate
Cwtn    tankn vss  10f   $ wire estimate
Cwtail  tail  vss  10f   $ wire estimate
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
* Centre tap
* ------------------------------------------------------------------------------
* Development stand-in for tap_reg: an ideal source holds ct at 0.64 of vdd,
* with the 5 pF of MIM decoupling that tap_reg will carry on ct.
Vct     ct    0  {0.64*vdd}
xcct    ct    0  sky130_fd_pr__cap_mim_m3_1 w=50 l=50     $ 5 pF
Cwct    ct    0  10f    $ wire estimate

* ------------------------------------------------------------------------------
* Tank
* ------------------------------------------------------------------------------
xcoil   tankp tankn ct 0 coil
xosc    tankp tankn vdd 0 standin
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
xinj    ref_clk tankp tankn inj_en width0 width1 vddi 0 injector
Cstrobe ref_clk   0  15f    $ bbpd strobe replica input
Cdiv16  ref_clk   0  5f     $ div16 reference input
Cwref   ref_clk   0  20f    $ wire estimate, reference bus
Clogic  clk_logic 0  30f    $ logic clock tree

.ic v(tankp)={0.64*vdd+0.2} v(tankn)={0.64*vdd-0.2}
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
wrdata waves.txt v(tankp)-v(tankn) v(xinj.gate) v(ref) v(ref_clk) v(clk_logic) (v(tankp)+v(tankn))/2 @m.xinj.xsw.msky130_fd_pr__nfet_03v3_nvt[vth] v(ct)
.endc
.end
