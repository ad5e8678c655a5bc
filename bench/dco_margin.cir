* dco_margin.cir: small-signal start-up margin of the DCO at its bias point
.include header.spice
.include bench/coil.spice
.include spice/bias.spice
.include spice/tap_reg.spice
.include spice/dco_core.spice
.include spice/fine_pair.spice
.include spice/band_bank.spice

* ==============================================================================
* Codes
* ==============================================================================
.param band=32
.param fine=32
.param gain=8

* ==============================================================================
* Supplies and oscillator
* ==============================================================================
Vdd    vdd  0  {vdd}
Vss    vss  0  0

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

* The second run shorts ib_core and ib_fine, so the pairs are cut off and
* only the tank loss remains.
Rcore  ib_core  vss  1e12
Rfine  ib_fine  vss  1e12

* ==============================================================================
* Stand-in loads of the other blocks on the tank
* ==============================================================================
XLIP   tankp  vss  sky130_fd_pr__cap_mim_m3_1  w=8.51 l=8.51
XLIN   tankn  vss  sky130_fd_pr__cap_mim_m3_1  w=8.51 l=8.51
XLDP   tankp  vss  sky130_fd_pr__cap_mim_m3_1  w=3.39 l=3.39
XLDN   tankn  vss  sky130_fd_pr__cap_mim_m3_1  w=3.39 l=3.39
XLOP   tankp  vss  sky130_fd_pr__cap_mim_m3_1  w=3.72 l=3.72
XLON   tankn  vss  sky130_fd_pr__cap_mim_m3_1  w=3.72 l=3.72
Cwtankp  tankp  vss  30f    $ wire estimate, tank bus of the top level
Cwtankn  tankn  vss  30f    $ wire estimate, tank bus of the top level
XLB    ib_buf  ib_buf  vss  vss  sky130_fd_pr__nfet_01v8  w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLV    ib_div  ib_div  vss  vss  sky130_fd_pr__nfet_01v8  w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ==============================================================================
* Static codes
* ==============================================================================
* Codes only set the bias point here, so they are DC levels.
Vb0 band0 0 {vdd*(floor(band/1)%2)}
Vb1 band1 0 {vdd*(floor(band/2)%2)}
Vb2 band2 0 {vdd*(floor(band/4)%2)}
Vb3 band3 0 {vdd*(floor(band/8)%2)}
Vb4 band4 0 {vdd*(floor(band/16)%2)}
Vb5 band5 0 {vdd*(floor(band/32)%2)}
Vg0 gain0 0 {vdd*(floor(gain/1)%2)}
Vg1 gain1 0 {vdd*(floor(gain/2)%2)}
Vg2 gain2 0 {vdd*(floor(gain/4)%2)}
Vg3 gain3 0 {vdd*(floor(gain/8)%2)}
Vf0 fine0 0 {fine>0 ? vdd : 0}
Vf1 fine1 0 {fine>1 ? vdd : 0}
Vf2 fine2 0 {fine>2 ? vdd : 0}
Vf3 fine3 0 {fine>3 ? vdd : 0}
Vf4 fine4 0 {fine>4 ? vdd : 0}
Vf5 fine5 0 {fine>5 ? vdd : 0}
Vf6 fine6 0 {fine>6 ? vdd : 0}
Vf7 fine7 0 {fine>7 ? vdd : 0}
Vf8 fine8 0 {fine>8 ? vdd : 0}
Vf9 fine9 0 {fine>9 ? vdd : 0}
Vf10 fine10 0 {fine>10 ? vdd : 0}
Vf11 fine11 0 {fine>11 ? vdd : 0}
Vf12 fine12 0 {fine>12 ? vdd : 0}
Vf13 fine13 0 {fine>13 ? vdd : 0}
Vf14 fine14 0 {fine>14 ? vdd : 0}
Vf15 fine15 0 {fine>15 ? vdd : 0}
Vf16 fine16 0 {fine>16 ? vdd : 0}
Vf17 fine17 0 {fine>17 ? vdd : 0}
Vf18 fine18 0 {fine>18 ? vdd : 0}
Vf19 fine19 0 {fine>19 ? vdd : 0}
Vf20 fine20 0 {fine>20 ? vdd : 0}
Vf21 fine21 0 {fine>21 ? vdd : 0}
Vf22 fine22 0 {fine>22 ? vdd : 0}
Vf23 fine23 0 {fine>23 ? vdd : 0}
Vf24 fine24 0 {fine>24 ? vdd : 0}
Vf25 fine25 0 {fine>25 ? vdd : 0}
Vf26 fine26 0 {fine>26 ? vdd : 0}
Vf27 fine27 0 {fine>27 ? vdd : 0}
Vf28 fine28 0 {fine>28 ? vdd : 0}
Vf29 fine29 0 {fine>29 ? vdd : 0}
Vf30 fine30 0 {fine>30 ? vdd : 0}
Vf31 fine31 0 {fine>31 ? vdd : 0}
Vf32 fine32 0 {fine>32 ? vdd : 0}
Vf33 fine33 0 {fine>33 ? vdd : 0}
Vf34 fine34 0 {fine>34 ? vdd : 0}
Vf35 fine35 0 {fine>35 ? vdd : 0}
Vf36 fine36 0 {fine>36 ? vdd : 0}
Vf37 fine37 0 {fine>37 ? vdd : 0}
Vf38 fine38 0 {fine>38 ? vdd : 0}
Vf39 fine39 0 {fine>39 ? vdd : 0}
Vf40 fine40 0 {fine>40 ? vdd : 0}
Vf41 fine41 0 {fine>41 ? vdd : 0}
Vf42 fine42 0 {fine>42 ? vdd : 0}
Vf43 fine43 0 {fine>43 ? vdd : 0}
Vf44 fine44 0 {fine>44 ? vdd : 0}
Vf45 fine45 0 {fine>45 ? vdd : 0}
Vf46 fine46 0 {fine>46 ? vdd : 0}
Vf47 fine47 0 {fine>47 ? vdd : 0}
Vf48 fine48 0 {fine>48 ? vdd : 0}
Vf49 fine49 0 {fine>49 ? vdd : 0}
Vf50 fine50 0 {fine>50 ? vdd : 0}
Vf51 fine51 0 {fine>51 ? vdd : 0}
Vf52 fine52 0 {fine>52 ? vdd : 0}
Vf53 fine53 0 {fine>53 ? vdd : 0}
Vf54 fine54 0 {fine>54 ? vdd : 0}
Vf55 fine55 0 {fine>55 ? vdd : 0}
Vf56 fine56 0 {fine>56 ? vdd : 0}
Vf57 fine57 0 {fine>57 ? vdd : 0}
Vf58 fine58 0 {fine>58 ? vdd : 0}
Vf59 fine59 0 {fine>59 ? vdd : 0}
Vf60 fine60 0 {fine>60 ? vdd : 0}
Vf61 fine61 0 {fine>61 ? vdd : 0}
Vf62 fine62 0 {fine>62 ? vdd : 0}
Vf63 fine63 0 {fine>63 ? vdd : 0}

* ==============================================================================
* Differential admittance of the tank
* ==============================================================================
Iac    tankn  tankp  DC 0 AC 1
.ac lin 401 3g 5g

* The margin is the pairs' negative conductance over the tank loss at the
* resonance of the running tank.
.control
run
let ya = 1/(v(tankp) - v(tankn))
let ga = real(ya)
let ba = imag(ya)
meas ac f_res when ba=0 cross=1
meas ac g_active find ga at=$&f_res
set fres = $&f_res
set gact = $&g_active
alter rcore = 1
alter rfine = 1
run
let yl = 1/(v(tankp) - v(tankn))
let gl = real(yl)
meas ac g_loss find gl at=$fres
let margin = (g_loss - $gact)/g_loss
echo "f_res = $fres"
echo "g_active = $gact"
print g_loss margin
quit
.endc
.end
