fine_pair fine range and end steps from averaged periods
.include header.spice
.include bench/coil.spice
.include spice/bias.spice
.include spice/dco_core.spice
.include spice/fine_pair.spice

* ==============================================================================
* Run plan
* ==============================================================================
* Code 0 runs until tstart, and every later code of the list holds for one
* window of twin.  Each code is measured after tsettle by timing nper
* rising differential crossings.
* This run keeps reltol at 1e-4 and 20 periods a code to stay short, so
* its steps are coarser than those of fine_pair.cir.

.param gain=8
.param tstart=30n twin=8.5n tedge=100p rdrv=500

* ==============================================================================
* Supplies
* ==============================================================================

Vdd    vdd   0     {vdd}
Vct    ct    0     {vdd}
Vss    vss   0     0
Vfss   vssf  0     0

* ==============================================================================
* Oscillator
* ==============================================================================

Xcoil  tankp tankn ct vss coil
Xbias  vdd vss ib_core ib_fine ib_buf ib_div gain0 gain1 gain2 gain3 bias
Xcore  tankp tankn vss ib_core dco_core
Xfine  tankp tankn vdd vssf ib_fine fine0 fine1 fine2 fine3 fine4 fine5 fine6
+ fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15 fine16 fine17
+ fine18 fine19 fine20 fine21 fine22 fine23 fine24 fine25 fine26 fine27 fine28
+ fine29 fine30 fine31 fine32 fine33 fine34 fine35 fine36 fine37 fine38 fine39
+ fine40 fine41 fine42 fine43 fine44 fine45 fine46 fine47 fine48 fine49 fine50
+ fine51 fine52 fine53 fine54 fine55 fine56 fine57 fine58 fine59 fine60 fine61
+ fine62 fine63 fine_pair

* ==============================================================================
* Tank stand-in
* ==============================================================================
* One MIM across the tank stands for band_bank near band 32.  The other
* blocks load each tank node with their budgets as MIMs to vss, and the
* injector's coupling capacitor and bias resistor add its loss.

XCtank tankp tankn sky130_fd_pr__cap_mim_m3_1 w={wtank} l={wtank}
.param wtank=25.8
XLIP   tankp vss   sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XLIN   tankn vss   sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
XLDP   tankp vss   sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XLDN   tankn vss   sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XLOP   tankp vss   sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XLON   tankn vss   sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
XCIP   tankp injp  sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCIN   tankn injn  sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XRIP   injp  vss   vss sky130_fd_pr__res_high_po w=1.0 l=5.0
XRIN   injn  vss   vss sky130_fd_pr__res_high_po w=1.0 l=5.0
Cwtankp tankp vss  30f $ wire estimate, tank bus of the top level
Cwtankn tankn vss  30f $ wire estimate, tank bus of the top level

* unused bias outputs end in diodes like their own blocks' inputs
XLB    ib_buf ib_buf vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XLV    ib_div ib_div vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* ==============================================================================
* Code drivers
* ==============================================================================
* Each driver stands for a logic output, a 100 ps edge behind 500 ohm.
* Driver n rises at the start of window n and turns on the units that the
* step from the previous code of the list adds.

.subckt stepbit out tstep=0 level=0
Vbit   drv  0    PWL(0 0 {tstep} 0 {tstep+tedge} {level})
Rdrv   drv  out  {rdrv}
.ends stepbit

Xg0    gain0 stepbit tstep=0.5n level={vdd*(floor(gain/1)%2)}
Xg1    gain1 stepbit tstep=0.5n level={vdd*(floor(gain/2)%2)}
Xg2    gain2 stepbit tstep=0.5n level={vdd*(floor(gain/4)%2)}
Xg3    gain3 stepbit tstep=0.5n level={vdd*(floor(gain/8)%2)}

Xd1    dr1   stepbit tstep={tstart+0*twin} level={vdd}   $ code 1
Xd2    dr2   stepbit tstep={tstart+1*twin} level={vdd}   $ code 63
Xd3    dr3   stepbit tstep={tstart+2*twin} level={vdd}   $ code 64

* units of a step share their driver
Vf0    dr1   fine0   0
Vf1    dr2   fine1   0
Vf2    dr2   fine2   0
Vf3    dr2   fine3   0
Vf4    dr2   fine4   0
Vf5    dr2   fine5   0
Vf6    dr2   fine6   0
Vf7    dr2   fine7   0
Vf8    dr2   fine8   0
Vf9    dr2   fine9   0
Vf10   dr2   fine10  0
Vf11   dr2   fine11  0
Vf12   dr2   fine12  0
Vf13   dr2   fine13  0
Vf14   dr2   fine14  0
Vf15   dr2   fine15  0
Vf16   dr2   fine16  0
Vf17   dr2   fine17  0
Vf18   dr2   fine18  0
Vf19   dr2   fine19  0
Vf20   dr2   fine20  0
Vf21   dr2   fine21  0
Vf22   dr2   fine22  0
Vf23   dr2   fine23  0
Vf24   dr2   fine24  0
Vf25   dr2   fine25  0
Vf26   dr2   fine26  0
Vf27   dr2   fine27  0
Vf28   dr2   fine28  0
Vf29   dr2   fine29  0
Vf30   dr2   fine30  0
Vf31   dr2   fine31  0
Vf32   dr2   fine32  0
Vf33   dr2   fine33  0
Vf34   dr2   fine34  0
Vf35   dr2   fine35  0
Vf36   dr2   fine36  0
Vf37   dr2   fine37  0
Vf38   dr2   fine38  0
Vf39   dr2   fine39  0
Vf40   dr2   fine40  0
Vf41   dr2   fine41  0
Vf42   dr2   fine42  0
Vf43   dr2   fine43  0
Vf44   dr2   fine44  0
Vf45   dr2   fine45  0
Vf46   dr2   fine46  0
Vf47   dr2   fine47  0
Vf48   dr2   fine48  0
Vf49   dr2   fine49  0
Vf50   dr2   fine50  0
Vf51   dr2   fine51  0
Vf52   dr2   fine52  0
Vf53   dr2   fine53  0
Vf54   dr2   fine54  0
Vf55   dr2   fine55  0
Vf56   dr2   fine56  0
Vf57   dr2   fine57  0
Vf58   dr2   fine58  0
Vf59   dr2   fine59  0
Vf60   dr2   fine60  0
Vf61   dr2   fine61  0
Vf62   dr2   fine62  0
Vf63   dr3   fine63  0

* ==============================================================================
* Run and measures
* ==============================================================================

.ic v(tankp)={vdd+0.2} v(tankn)={vdd-0.2}
.options klu method=trap reltol=1e-4 abstol=1e-12 vntol=1e-7 chgtol=1e-17
.save v(tankp) v(tankn) v(xfine.sp) v(xfine.sn) i(Vfss) i(Vct) i(Vdd)

.control
set codes = ( 0 1 63 64 )
let tstart = 30n
let twin = 8.5n
let tsettle = 3n
let nper = 20
let tstop = tstart + 3*twin + 1n
let nrise = nper + 1
let nhalf = nper/2 + 1
tran 2.5p $&tstop 0 2.5p

* frequency of each code
let vd = v(tankp) - v(tankn)
let vs = v(xfine.sp) - v(xfine.sn)
let freq = vector(4)
let code = vector(4)
let index = 0
foreach value $codes
  let t0 = tstart + (index - 1)*twin + tsettle
  if index = 0
    let t0 = tstart - 5n
    let nper = 20
  end
  let nrise = nper + 1
  let nhalf = nper/2 + 1
  let t1 = t0 + nper*0.25n
  meas tran tcross trig vd val=0 td=$&t0 rise=1 targ vd val=0 td=$&t0 rise=$&nrise
  let th = t0 + nper*0.125n
  meas tran thalf trig vd val=0 td=$&th rise=1 targ vd val=0 td=$&th rise=$&nhalf
  let fhalf = nper/2/thalf
  meas tran vmax max vd from=$&t0 to=$&t1
  meas tran vsmax max vs from=$&t0 to=$&t1
  meas tran vsp avg v(xfine.sp) from=$&t0 to=$&t1
  meas tran itail avg i(Vfss) from=$&t0 to=$&t1
  let freq[index] = nper/tcross
  let code[index] = $value
  let fnow = freq[index]
  echo FINE code $value f_hz $&fnow f_late_hz $&fhalf amp_v $&vmax source_amp_v $&vsmax vsp_v $&vsp i_fine_a $&itail
  let nper = 20
  let index = index + 1
end

* step per unit between listed codes
let index = 1
while index < 4
  let step = (freq[index - 1] - freq[index])/(code[index] - code[index - 1])/1e3
  let first = code[index - 1]
  let last = code[index]
  echo STEP from $&first to $&last khz $&step
  let index = index + 1
end
let range = (freq[0] - freq[3])/1e6
echo RANGE mhz $&range
.endc
.end
