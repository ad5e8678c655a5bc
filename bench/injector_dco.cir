injector_dco.cir -- injection strength on the oscillator cells
* ==============================================================================
* injector_dco.cir          injection ratio with the oscillator cells
* ==============================================================================
.include header.spice
.include bench/coil.spice
* cells begin, which signoff's netlist replaces
.include spice/ref_rx.spice
.include spice/injector.spice
.include spice/bias.spice
.include spice/dco_core.spice
.include spice/fine_pair.spice
.include spice/band_bank.spice
.include spice/tap_reg.spice
* cells end

* ------------------------------------------------------------------------------
* Run settings
* ------------------------------------------------------------------------------
* bench/injection_beta.py rewrites this line for each run.
.param fref=125e6 inj=1 w0=0 w1=1 cycles=32 start=2n
.param band=32 fine=32 gain=8

.param tref={1/fref} tstop={cycles*tref}
.csparam tref={tref} tstop={tstop} supply={vdd}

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
xbias   vdd 0 ib_core ib_fine ib_buf ib_div ib_tap gain0 gain1 gain2 gain3 bias
xtap    ct vdd 0 ib_tap tap_reg
xcore   tankp tankn vdd 0 ib_core dco_core
xfine   tankp tankn vdd 0 ib_fine fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15 fine16 fine17 fine18 fine19 fine20 fine21 fine22 fine23 fine24 fine25 fine26 fine27 fine28 fine29 fine30 fine31 fine32 fine33 fine34 fine35 fine36 fine37 fine38 fine39 fine40 fine41 fine42 fine43 fine44 fine45 fine46 fine47 fine48 fine49 fine50 fine51 fine52 fine53 fine54 fine55 fine56 fine57 fine58 fine59 fine60 fine61 fine62 fine63 fine_pair
xband   tankp tankn vdd 0 band0 band1 band2 band3 band4 band5 band_bank
xlbuf   ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ out_buffer bias input
xldiv   ib_div ib_div 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ div2 bias input
Cdivp   tankp 0  25f    $ div2 input load
Cdivn   tankn 0  25f
Cbufp   tankp 0  30f    $ out_buffer input load
Cbufn   tankn 0  30f
Cwtp    tankp 0  30f    $ wire estimate, tank bus
Cwtn    tankn 0  30f    $ wire estimate, tank bus

* ------------------------------------------------------------------------------
* Oscillator codes
* ------------------------------------------------------------------------------
Vb0   band0  0  {vdd*(floor(band/1)%2)}
Vb1   band1  0  {vdd*(floor(band/2)%2)}
Vb2   band2  0  {vdd*(floor(band/4)%2)}
Vb3   band3  0  {vdd*(floor(band/8)%2)}
Vb4   band4  0  {vdd*(floor(band/16)%2)}
Vb5   band5  0  {vdd*(floor(band/32)%2)}
Vg0   gain0  0  {vdd*(floor(gain/1)%2)}
Vg1   gain1  0  {vdd*(floor(gain/2)%2)}
Vg2   gain2  0  {vdd*(floor(gain/4)%2)}
Vg3   gain3  0  {vdd*(floor(gain/8)%2)}
Vf0   fine0  0  {fine>0 ? vdd : 0}
Vf1   fine1  0  {fine>1 ? vdd : 0}
Vf2   fine2  0  {fine>2 ? vdd : 0}
Vf3   fine3  0  {fine>3 ? vdd : 0}
Vf4   fine4  0  {fine>4 ? vdd : 0}
Vf5   fine5  0  {fine>5 ? vdd : 0}
Vf6   fine6  0  {fine>6 ? vdd : 0}
Vf7   fine7  0  {fine>7 ? vdd : 0}
Vf8   fine8  0  {fine>8 ? vdd : 0}
Vf9   fine9  0  {fine>9 ? vdd : 0}
Vf10   fine10  0  {fine>10 ? vdd : 0}
Vf11   fine11  0  {fine>11 ? vdd : 0}
Vf12   fine12  0  {fine>12 ? vdd : 0}
Vf13   fine13  0  {fine>13 ? vdd : 0}
Vf14   fine14  0  {fine>14 ? vdd : 0}
Vf15   fine15  0  {fine>15 ? vdd : 0}
Vf16   fine16  0  {fine>16 ? vdd : 0}
Vf17   fine17  0  {fine>17 ? vdd : 0}
Vf18   fine18  0  {fine>18 ? vdd : 0}
Vf19   fine19  0  {fine>19 ? vdd : 0}
Vf20   fine20  0  {fine>20 ? vdd : 0}
Vf21   fine21  0  {fine>21 ? vdd : 0}
Vf22   fine22  0  {fine>22 ? vdd : 0}
Vf23   fine23  0  {fine>23 ? vdd : 0}
Vf24   fine24  0  {fine>24 ? vdd : 0}
Vf25   fine25  0  {fine>25 ? vdd : 0}
Vf26   fine26  0  {fine>26 ? vdd : 0}
Vf27   fine27  0  {fine>27 ? vdd : 0}
Vf28   fine28  0  {fine>28 ? vdd : 0}
Vf29   fine29  0  {fine>29 ? vdd : 0}
Vf30   fine30  0  {fine>30 ? vdd : 0}
Vf31   fine31  0  {fine>31 ? vdd : 0}
Vf32   fine32  0  {fine>32 ? vdd : 0}
Vf33   fine33  0  {fine>33 ? vdd : 0}
Vf34   fine34  0  {fine>34 ? vdd : 0}
Vf35   fine35  0  {fine>35 ? vdd : 0}
Vf36   fine36  0  {fine>36 ? vdd : 0}
Vf37   fine37  0  {fine>37 ? vdd : 0}
Vf38   fine38  0  {fine>38 ? vdd : 0}
Vf39   fine39  0  {fine>39 ? vdd : 0}
Vf40   fine40  0  {fine>40 ? vdd : 0}
Vf41   fine41  0  {fine>41 ? vdd : 0}
Vf42   fine42  0  {fine>42 ? vdd : 0}
Vf43   fine43  0  {fine>43 ? vdd : 0}
Vf44   fine44  0  {fine>44 ? vdd : 0}
Vf45   fine45  0  {fine>45 ? vdd : 0}
Vf46   fine46  0  {fine>46 ? vdd : 0}
Vf47   fine47  0  {fine>47 ? vdd : 0}
Vf48   fine48  0  {fine>48 ? vdd : 0}
Vf49   fine49  0  {fine>49 ? vdd : 0}
Vf50   fine50  0  {fine>50 ? vdd : 0}
Vf51   fine51  0  {fine>51 ? vdd : 0}
Vf52   fine52  0  {fine>52 ? vdd : 0}
Vf53   fine53  0  {fine>53 ? vdd : 0}
Vf54   fine54  0  {fine>54 ? vdd : 0}
Vf55   fine55  0  {fine>55 ? vdd : 0}
Vf56   fine56  0  {fine>56 ? vdd : 0}
Vf57   fine57  0  {fine>57 ? vdd : 0}
Vf58   fine58  0  {fine>58 ? vdd : 0}
Vf59   fine59  0  {fine>59 ? vdd : 0}
Vf60   fine60  0  {fine>60 ? vdd : 0}
Vf61   fine61  0  {fine>61 ? vdd : 0}
Vf62   fine62  0  {fine>62 ? vdd : 0}
Vf63   fine63  0  {fine>63 ? vdd : 0}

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
