* dco.cir: free-running DCO with coil, bias, tap_reg and stand-in tank loads
.include header.spice
.include bench/coil.spice
.include spice/bias.spice
.include spice/tap_reg.spice
.include spice/dco_core.spice
.include spice/fine_pair.spice
.include spice/band_bank.spice

* ==============================================================================
* Codes and run length
* ==============================================================================
.param band=32
.param fine=32
.param gain=8
.param tstop=80n

* ==============================================================================
* Supplies
* ==============================================================================
Vdd    vdd  0  {vdd}
Vss    vss  0  0

* ==============================================================================
* Oscillator
* ==============================================================================
Xcoil  tankp tankn ct vss coil
Xbias  vdd vss ib_core ib_fine ib_buf ib_div ib_tap gain0 gain1 gain2 gain3 bias
Xtap   ct vdd vss ib_tap tap_reg
Xcore  tankp tankn vdd vss ib_core dco_core
Xfine  tankp tankn vdd vss ib_fine
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11
+ fine12 fine13 fine14 fine15 fine16 fine17 fine18 fine19 fine20 fine21 fine22
+ fine23 fine24 fine25 fine26 fine27 fine28 fine29 fine30 fine31 fine32 fine33
+ fine34 fine35 fine36 fine37 fine38 fine39 fine40 fine41 fine42 fine43 fine44
+ fine45 fine46 fine47 fine48 fine49 fine50 fine51 fine52 fine53 fine54 fine55
+ fine56 fine57 fine58 fine59 fine60 fine61 fine62 fine63 fine_pair
Xband  tankp tankn vdd vss band0 band1 band2 band3 band4 band5 band_bank

* ==============================================================================
* Stand-in loads of the other blocks on the tank
* ==============================================================================
* Injector 150 fF, div2 25 fF and out_buffer 30 fF on each tank node as MIMs
XLIP   tankp  vss  sky130_fd_pr__cap_mim_m3_1  w=8.51 l=8.51
XLIN   tankn  vss  sky130_fd_pr__cap_mim_m3_1  w=8.51 l=8.51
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
* Code drivers
* ==============================================================================
* Every bit rises from 0 at 0.5 ns with a 100 ps edge through 500 ohm, the
* output of a logic cell.
.param ton=0.5n tedge=100p rdrv=500
.subckt codebit out level=0
Vbit  drv  0  PWL(0 0 {ton} 0 {ton+tedge} {level})
Rdrv  drv  out  {rdrv}
.ends codebit

Xb0 band0 codebit level={vdd*(floor(band/1)%2)}
Xb1 band1 codebit level={vdd*(floor(band/2)%2)}
Xb2 band2 codebit level={vdd*(floor(band/4)%2)}
Xb3 band3 codebit level={vdd*(floor(band/8)%2)}
Xb4 band4 codebit level={vdd*(floor(band/16)%2)}
Xb5 band5 codebit level={vdd*(floor(band/32)%2)}

Xg0 gain0 codebit level={vdd*(floor(gain/1)%2)}
Xg1 gain1 codebit level={vdd*(floor(gain/2)%2)}
Xg2 gain2 codebit level={vdd*(floor(gain/4)%2)}
Xg3 gain3 codebit level={vdd*(floor(gain/8)%2)}

* fine is a thermometer code: bits below the count are high
Xf0 fine0 codebit level={fine>0 ? vdd : 0}
Xf1 fine1 codebit level={fine>1 ? vdd : 0}
Xf2 fine2 codebit level={fine>2 ? vdd : 0}
Xf3 fine3 codebit level={fine>3 ? vdd : 0}
Xf4 fine4 codebit level={fine>4 ? vdd : 0}
Xf5 fine5 codebit level={fine>5 ? vdd : 0}
Xf6 fine6 codebit level={fine>6 ? vdd : 0}
Xf7 fine7 codebit level={fine>7 ? vdd : 0}
Xf8 fine8 codebit level={fine>8 ? vdd : 0}
Xf9 fine9 codebit level={fine>9 ? vdd : 0}
Xf10 fine10 codebit level={fine>10 ? vdd : 0}
Xf11 fine11 codebit level={fine>11 ? vdd : 0}
Xf12 fine12 codebit level={fine>12 ? vdd : 0}
Xf13 fine13 codebit level={fine>13 ? vdd : 0}
Xf14 fine14 codebit level={fine>14 ? vdd : 0}
Xf15 fine15 codebit level={fine>15 ? vdd : 0}
Xf16 fine16 codebit level={fine>16 ? vdd : 0}
Xf17 fine17 codebit level={fine>17 ? vdd : 0}
Xf18 fine18 codebit level={fine>18 ? vdd : 0}
Xf19 fine19 codebit level={fine>19 ? vdd : 0}
Xf20 fine20 codebit level={fine>20 ? vdd : 0}
Xf21 fine21 codebit level={fine>21 ? vdd : 0}
Xf22 fine22 codebit level={fine>22 ? vdd : 0}
Xf23 fine23 codebit level={fine>23 ? vdd : 0}
Xf24 fine24 codebit level={fine>24 ? vdd : 0}
Xf25 fine25 codebit level={fine>25 ? vdd : 0}
Xf26 fine26 codebit level={fine>26 ? vdd : 0}
Xf27 fine27 codebit level={fine>27 ? vdd : 0}
Xf28 fine28 codebit level={fine>28 ? vdd : 0}
Xf29 fine29 codebit level={fine>29 ? vdd : 0}
Xf30 fine30 codebit level={fine>30 ? vdd : 0}
Xf31 fine31 codebit level={fine>31 ? vdd : 0}
Xf32 fine32 codebit level={fine>32 ? vdd : 0}
Xf33 fine33 codebit level={fine>33 ? vdd : 0}
Xf34 fine34 codebit level={fine>34 ? vdd : 0}
Xf35 fine35 codebit level={fine>35 ? vdd : 0}
Xf36 fine36 codebit level={fine>36 ? vdd : 0}
Xf37 fine37 codebit level={fine>37 ? vdd : 0}
Xf38 fine38 codebit level={fine>38 ? vdd : 0}
Xf39 fine39 codebit level={fine>39 ? vdd : 0}
Xf40 fine40 codebit level={fine>40 ? vdd : 0}
Xf41 fine41 codebit level={fine>41 ? vdd : 0}
Xf42 fine42 codebit level={fine>42 ? vdd : 0}
Xf43 fine43 codebit level={fine>43 ? vdd : 0}
Xf44 fine44 codebit level={fine>44 ? vdd : 0}
Xf45 fine45 codebit level={fine>45 ? vdd : 0}
Xf46 fine46 codebit level={fine>46 ? vdd : 0}
Xf47 fine47 codebit level={fine>47 ? vdd : 0}
Xf48 fine48 codebit level={fine>48 ? vdd : 0}
Xf49 fine49 codebit level={fine>49 ? vdd : 0}
Xf50 fine50 codebit level={fine>50 ? vdd : 0}
Xf51 fine51 codebit level={fine>51 ? vdd : 0}
Xf52 fine52 codebit level={fine>52 ? vdd : 0}
Xf53 fine53 codebit level={fine>53 ? vdd : 0}
Xf54 fine54 codebit level={fine>54 ? vdd : 0}
Xf55 fine55 codebit level={fine>55 ? vdd : 0}
Xf56 fine56 codebit level={fine>56 ? vdd : 0}
Xf57 fine57 codebit level={fine>57 ? vdd : 0}
Xf58 fine58 codebit level={fine>58 ? vdd : 0}
Xf59 fine59 codebit level={fine>59 ? vdd : 0}
Xf60 fine60 codebit level={fine>60 ? vdd : 0}
Xf61 fine61 codebit level={fine>61 ? vdd : 0}
Xf62 fine62 codebit level={fine>62 ? vdd : 0}
Xf63 fine63 codebit level={fine>63 ? vdd : 0}

* ==============================================================================
* Start and run
* ==============================================================================
* A 20 fC kick across the tank at t = 0 starts the oscillator from rest.
Ikick  tankn  tankp  PULSE(0 1m 0 10p 10p 10p 1)
.options method=trap
.tran 5p {tstop} 0 5p

* ==============================================================================
* Measures
* ==============================================================================
* Start-up time is the first crossing of 90% of the settled amplitude.  The
* oscillator's start moves ct by up to 0.1 V for about 50 ns, so the window
* opens at 58 ns, once tap_reg has settled.  The
* trough is the common mode less half the differential peak.  Margins are vds
* less vdsat of pair A's tail, pair B's two tails and tap_reg's pass device,
* as the lowest value over the window and its mean.
.control
save tankp tankn vdd ct i(Vdd) xcore.tail xfine.sp xfine.sn
+ @m.xcore.xmt.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xfine.xmtp.msky130_fd_pr__nfet_01v8[vdsat] @m.xfine.xmtn.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xtap.xmp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
run
let vd = v(tankp) - v(tankn)
let cm = (v(tankp) + v(tankn))/2
let tmeas = 58n
let tend = 80n
meas tran tperiods trig vd val=0 td=$&tmeas rise=1 targ vd val=0 td=$&tmeas rise=41
let freq = 40/tperiods
meas tran vmax max vd from=$&tmeas to=$&tend
meas tran vmin min vd from=$&tmeas to=$&tend
let amp = (vmax - vmin)/2
let threshold = 0.9*amp
meas tran t_start when vd=$&threshold rise=1
meas tran cm_mean avg cm from=$&tmeas to=$&tend
let trough = cm_mean - amp/2
meas tran ct_mean avg v(ct) from=$&tmeas to=$&tend
let ct_target = 0.64*v(vdd)[0]
let ma = v(xcore.tail) - abs(@m.xcore.xmt.msky130_fd_pr__nfet_01v8[vdsat])
let mbp = v(xfine.sp) - abs(@m.xfine.xmtp.msky130_fd_pr__nfet_01v8[vdsat])
let mbn = v(xfine.sn) - abs(@m.xfine.xmtn.msky130_fd_pr__nfet_01v8[vdsat])
let mp = v(vdd) - v(ct) - abs(@m.xtap.xmp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
meas tran tail_a_min min ma from=$&tmeas to=$&tend
meas tran tail_a_mean avg ma from=$&tmeas to=$&tend
meas tran tail_bp_min min mbp from=$&tmeas to=$&tend
meas tran tail_bn_min min mbn from=$&tmeas to=$&tend
meas tran tail_bp_mean avg mbp from=$&tmeas to=$&tend
meas tran tail_bn_mean avg mbn from=$&tmeas to=$&tend
let tail_b_min = min(tail_bp_min, tail_bn_min)
let tail_b_mean = (tail_bp_mean + tail_bn_mean)/2
meas tran pass_min min mp from=$&tmeas to=$&tend
meas tran pass_mean avg mp from=$&tmeas to=$&tend
meas tran i_vdd avg i(Vdd) from=$&tmeas to=$&tend
let p_total = -i_vdd*v(vdd)[0]
print freq amp t_start cm_mean trough ct_mean ct_target tail_a_min tail_a_mean
print tail_b_min tail_b_mean pass_min pass_mean p_total
quit
.endc
.end
