* tap_reg.cir: centre-tap regulator with the oscillator as its load
.include header.spice
.include case.spice
.include bench/coil.spice
.include spice/bias.spice
.include spice/tap_reg.spice
.include spice/dco_core.spice
.include spice/fine_pair.spice
.include spice/band_bank.spice
.include spice/ref_rx.spice
.include spice/injector.spice

* ==============================================================================
* Cases
* ==============================================================================
* bench/tap_reg.py writes case.spice with events=1 or events=0.
*
* events=1  vdd ramps from 0 in 100 ns at gain 0 with the tank at rest; the
*           oscillator is kicked at tkick, the gain code steps to 15 at tgain
*           and back to 0 at tback, and injection turns on at tinj.
* events=0  gain 8 from rest at the full supply, with a 20 mV tone at 62.5
*           MHz and one at 125 MHz on vdd, and a 0.5 mA current tone at
*           93.75 MHz into ct that reads the tank's pushing by ct.
.param band=32 fine=32
.param tramp=100n tkick=550n tgain=650n tback=780n tinj=910n
.param tstop={events ? 1.04u : 128n}
.param tone={events ? 0 : 20m} push={events ? 0 : 0.5m}
.param fref=125e6
.param tmax={events ? 10p : 5p}
.csparam tstop={tstop} tmax={tmax}

* ==============================================================================
* Supply, reference and enable
* ==============================================================================
Vdd    vdd   v62   PWL(0 {events ? 0 : vdd} {tramp} {vdd})
V62    v62   v125  SIN(0 {tone} 62.5e6 0 0 0)
V125   v125  0     SIN(0 {tone} 125e6 0 0 0)
Vss    vss   0     0

* Reference at fREF through 50 ohm, edges of 100 ps
* In the events case the reference starts 6 cycles before injection, which
* keeps its edges out of the long power-up.
Vref   refs  0  PULSE(0 {vdd} {events ? tinj-6/fref : 1/(4*fref)} 100p 100p {1/(2*fref)-100p} {1/fref})
Rref   refs  ref  50

* The logic drives every code bit and inj_en through 500 ohm with 100 ps edges
.param tedge=100p rdrv=500
.subckt stepbit out l0=0 l1=0 l2=0 t1=1 t2=2
Vbit  drv  0  PWL(0 {l0} {t1} {l0} {t1+tedge} {l1} {t2} {l1} {t2+tedge} {l2})
Rdrv  drv  out  {rdrv}
.ends stepbit

Xen    inj_en  stepbit l0=0 l1={events ? vdd : 0} l2={events ? vdd : 0} t1={tinj} t2={tinj+1n}
Xg0    gain0   stepbit l0=0 l1={events ? vdd : 0} l2=0 t1={tgain} t2={tback}
Xg1    gain1   stepbit l0=0 l1={events ? vdd : 0} l2=0 t1={tgain} t2={tback}
Xg2    gain2   stepbit l0=0 l1={events ? vdd : 0} l2=0 t1={tgain} t2={tback}
Xg3    gain3   stepbit l0={events ? 0 : vdd} l1={vdd} l2={events ? 0 : vdd} t1={tgain} t2={tback}

* ==============================================================================
* Regulator and oscillator
* ==============================================================================
Xcoil  tankp tankn ct vss coil
Xbias  vdd vss ib_core ib_fine ib_buf ib_div ib_tap gain0 gain1 gain2 gain3 bias
Xtap   ct vdd vss ib_tap tap_reg
Xcore  tankp tankn vdd vss ib_core dco_core
Xfine  tankp tankn vdd vss ib_fine fine0 fine1 fine2 fine3 fine4 fine5 fine6
+ fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15 fine16 fine17
+ fine18 fine19 fine20 fine21 fine22 fine23 fine24 fine25 fine26 fine27 fine28
+ fine29 fine30 fine31 fine32 fine33 fine34 fine35 fine36 fine37 fine38 fine39
+ fine40 fine41 fine42 fine43 fine44 fine45 fine46 fine47 fine48 fine49 fine50
+ fine51 fine52 fine53 fine54 fine55 fine56 fine57 fine58 fine59 fine60 fine61
+ fine62 fine63 fine_pair
Xband  tankp tankn vdd vss band0 band1 band2 band3 band4 band5 band_bank

* Reference receiver and injector with the loads of the blocks they drive
Xrx    ref ref_clk clk_logic vdd vss ref_rx
Xinj   ref_clk tankp tankn inj_en vss vss vdd vss injector
Cstb   ref_clk    vss  15f    $ bbpd strobe replica input
Cd16   ref_clk    vss  5f     $ div16 reference input
Cwref  ref_clk    vss  20f    $ wire estimate, reference bus
Clog   clk_logic  vss  30f    $ logic clock tree

* Current tone into ct, zero in the events case
Ipush  vss  ct  SIN(0 {push} 93.75e6 0 0 0)

* ==============================================================================
* Stand-in loads of div2 and out_buffer on the tank
* ==============================================================================
XLDP   tankp  vss  sky130_fd_pr__cap_mim_m3_1  w=3.39 l=3.39
XLDN   tankn  vss  sky130_fd_pr__cap_mim_m3_1  w=3.39 l=3.39
XLOP   tankp  vss  sky130_fd_pr__cap_mim_m3_1  w=3.72 l=3.72
XLON   tankn  vss  sky130_fd_pr__cap_mim_m3_1  w=3.72 l=3.72
Cwtankp  tankp  vss  30f    $ wire estimate, tank bus of the top level
Cwtankn  tankn  vss  30f    $ wire estimate, tank bus of the top level

* Unused bias outputs end in diodes like the inputs of their blocks
XLB    ib_buf  ib_buf  vss  vss  sky130_fd_pr__nfet_01v8  w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLV    ib_div  ib_div  vss  vss  sky130_fd_pr__nfet_01v8  w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ==============================================================================
* Static codes
* ==============================================================================
* The logic runs from vdd, so in the events case its codes ramp with it.
Vb0    band0  0  PWL(0 {(1-events)*(vdd*(floor(band/1)%2))} {tramp} {vdd*(floor(band/1)%2)})
Vb1    band1  0  PWL(0 {(1-events)*(vdd*(floor(band/2)%2))} {tramp} {vdd*(floor(band/2)%2)})
Vb2    band2  0  PWL(0 {(1-events)*(vdd*(floor(band/4)%2))} {tramp} {vdd*(floor(band/4)%2)})
Vb3    band3  0  PWL(0 {(1-events)*(vdd*(floor(band/8)%2))} {tramp} {vdd*(floor(band/8)%2)})
Vb4    band4  0  PWL(0 {(1-events)*(vdd*(floor(band/16)%2))} {tramp} {vdd*(floor(band/16)%2)})
Vb5    band5  0  PWL(0 {(1-events)*(vdd*(floor(band/32)%2))} {tramp} {vdd*(floor(band/32)%2)})
Vf0   fine0   0  PWL(0 {(1-events)*(fine>0 ? vdd : 0)} {tramp} {fine>0 ? vdd : 0})
Vf1   fine1   0  PWL(0 {(1-events)*(fine>1 ? vdd : 0)} {tramp} {fine>1 ? vdd : 0})
Vf2   fine2   0  PWL(0 {(1-events)*(fine>2 ? vdd : 0)} {tramp} {fine>2 ? vdd : 0})
Vf3   fine3   0  PWL(0 {(1-events)*(fine>3 ? vdd : 0)} {tramp} {fine>3 ? vdd : 0})
Vf4   fine4   0  PWL(0 {(1-events)*(fine>4 ? vdd : 0)} {tramp} {fine>4 ? vdd : 0})
Vf5   fine5   0  PWL(0 {(1-events)*(fine>5 ? vdd : 0)} {tramp} {fine>5 ? vdd : 0})
Vf6   fine6   0  PWL(0 {(1-events)*(fine>6 ? vdd : 0)} {tramp} {fine>6 ? vdd : 0})
Vf7   fine7   0  PWL(0 {(1-events)*(fine>7 ? vdd : 0)} {tramp} {fine>7 ? vdd : 0})
Vf8   fine8   0  PWL(0 {(1-events)*(fine>8 ? vdd : 0)} {tramp} {fine>8 ? vdd : 0})
Vf9   fine9   0  PWL(0 {(1-events)*(fine>9 ? vdd : 0)} {tramp} {fine>9 ? vdd : 0})
Vf10  fine10  0  PWL(0 {(1-events)*(fine>10 ? vdd : 0)} {tramp} {fine>10 ? vdd : 0})
Vf11  fine11  0  PWL(0 {(1-events)*(fine>11 ? vdd : 0)} {tramp} {fine>11 ? vdd : 0})
Vf12  fine12  0  PWL(0 {(1-events)*(fine>12 ? vdd : 0)} {tramp} {fine>12 ? vdd : 0})
Vf13  fine13  0  PWL(0 {(1-events)*(fine>13 ? vdd : 0)} {tramp} {fine>13 ? vdd : 0})
Vf14  fine14  0  PWL(0 {(1-events)*(fine>14 ? vdd : 0)} {tramp} {fine>14 ? vdd : 0})
Vf15  fine15  0  PWL(0 {(1-events)*(fine>15 ? vdd : 0)} {tramp} {fine>15 ? vdd : 0})
Vf16  fine16  0  PWL(0 {(1-events)*(fine>16 ? vdd : 0)} {tramp} {fine>16 ? vdd : 0})
Vf17  fine17  0  PWL(0 {(1-events)*(fine>17 ? vdd : 0)} {tramp} {fine>17 ? vdd : 0})
Vf18  fine18  0  PWL(0 {(1-events)*(fine>18 ? vdd : 0)} {tramp} {fine>18 ? vdd : 0})
Vf19  fine19  0  PWL(0 {(1-events)*(fine>19 ? vdd : 0)} {tramp} {fine>19 ? vdd : 0})
Vf20  fine20  0  PWL(0 {(1-events)*(fine>20 ? vdd : 0)} {tramp} {fine>20 ? vdd : 0})
Vf21  fine21  0  PWL(0 {(1-events)*(fine>21 ? vdd : 0)} {tramp} {fine>21 ? vdd : 0})
Vf22  fine22  0  PWL(0 {(1-events)*(fine>22 ? vdd : 0)} {tramp} {fine>22 ? vdd : 0})
Vf23  fine23  0  PWL(0 {(1-events)*(fine>23 ? vdd : 0)} {tramp} {fine>23 ? vdd : 0})
Vf24  fine24  0  PWL(0 {(1-events)*(fine>24 ? vdd : 0)} {tramp} {fine>24 ? vdd : 0})
Vf25  fine25  0  PWL(0 {(1-events)*(fine>25 ? vdd : 0)} {tramp} {fine>25 ? vdd : 0})
Vf26  fine26  0  PWL(0 {(1-events)*(fine>26 ? vdd : 0)} {tramp} {fine>26 ? vdd : 0})
Vf27  fine27  0  PWL(0 {(1-events)*(fine>27 ? vdd : 0)} {tramp} {fine>27 ? vdd : 0})
Vf28  fine28  0  PWL(0 {(1-events)*(fine>28 ? vdd : 0)} {tramp} {fine>28 ? vdd : 0})
Vf29  fine29  0  PWL(0 {(1-events)*(fine>29 ? vdd : 0)} {tramp} {fine>29 ? vdd : 0})
Vf30  fine30  0  PWL(0 {(1-events)*(fine>30 ? vdd : 0)} {tramp} {fine>30 ? vdd : 0})
Vf31  fine31  0  PWL(0 {(1-events)*(fine>31 ? vdd : 0)} {tramp} {fine>31 ? vdd : 0})
Vf32  fine32  0  PWL(0 {(1-events)*(fine>32 ? vdd : 0)} {tramp} {fine>32 ? vdd : 0})
Vf33  fine33  0  PWL(0 {(1-events)*(fine>33 ? vdd : 0)} {tramp} {fine>33 ? vdd : 0})
Vf34  fine34  0  PWL(0 {(1-events)*(fine>34 ? vdd : 0)} {tramp} {fine>34 ? vdd : 0})
Vf35  fine35  0  PWL(0 {(1-events)*(fine>35 ? vdd : 0)} {tramp} {fine>35 ? vdd : 0})
Vf36  fine36  0  PWL(0 {(1-events)*(fine>36 ? vdd : 0)} {tramp} {fine>36 ? vdd : 0})
Vf37  fine37  0  PWL(0 {(1-events)*(fine>37 ? vdd : 0)} {tramp} {fine>37 ? vdd : 0})
Vf38  fine38  0  PWL(0 {(1-events)*(fine>38 ? vdd : 0)} {tramp} {fine>38 ? vdd : 0})
Vf39  fine39  0  PWL(0 {(1-events)*(fine>39 ? vdd : 0)} {tramp} {fine>39 ? vdd : 0})
Vf40  fine40  0  PWL(0 {(1-events)*(fine>40 ? vdd : 0)} {tramp} {fine>40 ? vdd : 0})
Vf41  fine41  0  PWL(0 {(1-events)*(fine>41 ? vdd : 0)} {tramp} {fine>41 ? vdd : 0})
Vf42  fine42  0  PWL(0 {(1-events)*(fine>42 ? vdd : 0)} {tramp} {fine>42 ? vdd : 0})
Vf43  fine43  0  PWL(0 {(1-events)*(fine>43 ? vdd : 0)} {tramp} {fine>43 ? vdd : 0})
Vf44  fine44  0  PWL(0 {(1-events)*(fine>44 ? vdd : 0)} {tramp} {fine>44 ? vdd : 0})
Vf45  fine45  0  PWL(0 {(1-events)*(fine>45 ? vdd : 0)} {tramp} {fine>45 ? vdd : 0})
Vf46  fine46  0  PWL(0 {(1-events)*(fine>46 ? vdd : 0)} {tramp} {fine>46 ? vdd : 0})
Vf47  fine47  0  PWL(0 {(1-events)*(fine>47 ? vdd : 0)} {tramp} {fine>47 ? vdd : 0})
Vf48  fine48  0  PWL(0 {(1-events)*(fine>48 ? vdd : 0)} {tramp} {fine>48 ? vdd : 0})
Vf49  fine49  0  PWL(0 {(1-events)*(fine>49 ? vdd : 0)} {tramp} {fine>49 ? vdd : 0})
Vf50  fine50  0  PWL(0 {(1-events)*(fine>50 ? vdd : 0)} {tramp} {fine>50 ? vdd : 0})
Vf51  fine51  0  PWL(0 {(1-events)*(fine>51 ? vdd : 0)} {tramp} {fine>51 ? vdd : 0})
Vf52  fine52  0  PWL(0 {(1-events)*(fine>52 ? vdd : 0)} {tramp} {fine>52 ? vdd : 0})
Vf53  fine53  0  PWL(0 {(1-events)*(fine>53 ? vdd : 0)} {tramp} {fine>53 ? vdd : 0})
Vf54  fine54  0  PWL(0 {(1-events)*(fine>54 ? vdd : 0)} {tramp} {fine>54 ? vdd : 0})
Vf55  fine55  0  PWL(0 {(1-events)*(fine>55 ? vdd : 0)} {tramp} {fine>55 ? vdd : 0})
Vf56  fine56  0  PWL(0 {(1-events)*(fine>56 ? vdd : 0)} {tramp} {fine>56 ? vdd : 0})
Vf57  fine57  0  PWL(0 {(1-events)*(fine>57 ? vdd : 0)} {tramp} {fine>57 ? vdd : 0})
Vf58  fine58  0  PWL(0 {(1-events)*(fine>58 ? vdd : 0)} {tramp} {fine>58 ? vdd : 0})
Vf59  fine59  0  PWL(0 {(1-events)*(fine>59 ? vdd : 0)} {tramp} {fine>59 ? vdd : 0})
Vf60  fine60  0  PWL(0 {(1-events)*(fine>60 ? vdd : 0)} {tramp} {fine>60 ? vdd : 0})
Vf61  fine61  0  PWL(0 {(1-events)*(fine>61 ? vdd : 0)} {tramp} {fine>61 ? vdd : 0})
Vf62  fine62  0  PWL(0 {(1-events)*(fine>62 ? vdd : 0)} {tramp} {fine>62 ? vdd : 0})
Vf63  fine63  0  PWL(0 {(1-events)*(fine>63 ? vdd : 0)} {tramp} {fine>63 ? vdd : 0})

* ==============================================================================
* Start and run
* ==============================================================================
* A 20 fC kick across the tank starts the oscillator.  In the events case it
* comes once ct has settled, so that the power-up runs with the tank at rest
* and long time steps.
Ikick  tankn  tankp  PULSE(0 1m {events ? tkick : 0} 10p 10p 10p 1)
.options method=trap
.control
save v(ct) v(tankp) v(tankn) v(vdd) v(xtap.gate) @m.xtap.xmp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
tran 5p $&tstop 0 $&tmax
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(ct) v(tankp) v(tankn) v(vdd) v(xtap.gate) @m.xtap.xmp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
quit
.endc
.end
