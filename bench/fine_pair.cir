fine_pair stepped fine code, frequency from averaged periods
.include header.spice
.include bench/coil.spice
.include spice/bias.spice
.include spice/tap_reg.spice
.include spice/dco_core.spice
.include spice/fine_pair.spice
.include spice/band_bank.spice

* ==============================================================================
* Run plan
* ==============================================================================
* Code 0 runs until tstart, and every later code of the list holds for one
* window of twin.  Each code is measured after tsettle by timing nper
* rising differential crossings.
* Code 0 is read from 65 ns, because the oscillator's start moves ct for
* about 50 ns.

.param gain=8 band=32
.param tstart=80n twin=16n tedge=100p rdrv=500
.param vrest={0.64*vdd}

* ==============================================================================
* Supplies
* ==============================================================================

Vdd    vdd   0     {vdd}
Vss    vss   0     0
Vfss   vssf  0     0

* ==============================================================================
* Oscillator
* ==============================================================================

Xcoil  tankp tankn ct vss coil
Xbias  vdd vss ib_core ib_fine ib_buf ib_div ib_tap gain0 gain1 gain2 gain3 bias
Xtap   ct vdd vss ib_tap tap_reg
Xcore  tankp tankn vdd vss ib_core dco_core
Xfine  tankp tankn vdd vssf ib_fine fine0 fine1 fine2 fine3 fine4 fine5 fine6
+ fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15 fine16 fine17
+ fine18 fine19 fine20 fine21 fine22 fine23 fine24 fine25 fine26 fine27 fine28
+ fine29 fine30 fine31 fine32 fine33 fine34 fine35 fine36 fine37 fine38 fine39
+ fine40 fine41 fine42 fine43 fine44 fine45 fine46 fine47 fine48 fine49 fine50
+ fine51 fine52 fine53 fine54 fine55 fine56 fine57 fine58 fine59 fine60 fine61
+ fine62 fine63 fine_pair

Xband  tankp tankn vdd vss band0 band1 band2 band3 band4 band5 band_bank

* ==============================================================================
* Stand-in loads of the other blocks
* ==============================================================================
* The other blocks load each tank node with their budgets as MIMs to vss,
* and the injector's coupling capacitor and bias resistor add its loss.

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
* Every fine bit has its own driver, as in the logic, because the units'
* gate current flows through it.  The bits that a code of the list adds
* rise at the start of its window.

.subckt stepbit out tstep=0 level=0
Vbit   drv  0    PWL(0 0 {tstep} 0 {tstep+tedge} {level})
Rdrv   drv  out  {rdrv}
.ends stepbit

Xg0    gain0 stepbit tstep=0.5n level={vdd*(floor(gain/1)%2)}
Xg1    gain1 stepbit tstep=0.5n level={vdd*(floor(gain/2)%2)}
Xg2    gain2 stepbit tstep=0.5n level={vdd*(floor(gain/4)%2)}
Xg3    gain3 stepbit tstep=0.5n level={vdd*(floor(gain/8)%2)}

Xb0    band0 stepbit tstep=0.5n level={vdd*(floor(band/1)%2)}
Xb1    band1 stepbit tstep=0.5n level={vdd*(floor(band/2)%2)}
Xb2    band2 stepbit tstep=0.5n level={vdd*(floor(band/4)%2)}
Xb3    band3 stepbit tstep=0.5n level={vdd*(floor(band/8)%2)}
Xb4    band4 stepbit tstep=0.5n level={vdd*(floor(band/16)%2)}
Xb5    band5 stepbit tstep=0.5n level={vdd*(floor(band/32)%2)}

Xf0    fine0   stepbit tstep={tstart+0*twin} level={vdd}
Xf1    fine1   stepbit tstep={tstart+1*twin} level={vdd}
Xf2    fine2   stepbit tstep={tstart+2*twin} level={vdd}
Xf3    fine3   stepbit tstep={tstart+2*twin} level={vdd}
Xf4    fine4   stepbit tstep={tstart+2*twin} level={vdd}
Xf5    fine5   stepbit tstep={tstart+2*twin} level={vdd}
Xf6    fine6   stepbit tstep={tstart+2*twin} level={vdd}
Xf7    fine7   stepbit tstep={tstart+2*twin} level={vdd}
Xf8    fine8   stepbit tstep={tstart+2*twin} level={vdd}
Xf9    fine9   stepbit tstep={tstart+2*twin} level={vdd}
Xf10   fine10  stepbit tstep={tstart+2*twin} level={vdd}
Xf11   fine11  stepbit tstep={tstart+2*twin} level={vdd}
Xf12   fine12  stepbit tstep={tstart+2*twin} level={vdd}
Xf13   fine13  stepbit tstep={tstart+2*twin} level={vdd}
Xf14   fine14  stepbit tstep={tstart+2*twin} level={vdd}
Xf15   fine15  stepbit tstep={tstart+2*twin} level={vdd}
Xf16   fine16  stepbit tstep={tstart+3*twin} level={vdd}
Xf17   fine17  stepbit tstep={tstart+3*twin} level={vdd}
Xf18   fine18  stepbit tstep={tstart+3*twin} level={vdd}
Xf19   fine19  stepbit tstep={tstart+3*twin} level={vdd}
Xf20   fine20  stepbit tstep={tstart+3*twin} level={vdd}
Xf21   fine21  stepbit tstep={tstart+3*twin} level={vdd}
Xf22   fine22  stepbit tstep={tstart+3*twin} level={vdd}
Xf23   fine23  stepbit tstep={tstart+3*twin} level={vdd}
Xf24   fine24  stepbit tstep={tstart+3*twin} level={vdd}
Xf25   fine25  stepbit tstep={tstart+3*twin} level={vdd}
Xf26   fine26  stepbit tstep={tstart+3*twin} level={vdd}
Xf27   fine27  stepbit tstep={tstart+3*twin} level={vdd}
Xf28   fine28  stepbit tstep={tstart+3*twin} level={vdd}
Xf29   fine29  stepbit tstep={tstart+3*twin} level={vdd}
Xf30   fine30  stepbit tstep={tstart+3*twin} level={vdd}
Xf31   fine31  stepbit tstep={tstart+3*twin} level={vdd}
Xf32   fine32  stepbit tstep={tstart+4*twin} level={vdd}
Xf33   fine33  stepbit tstep={tstart+5*twin} level={vdd}
Xf34   fine34  stepbit tstep={tstart+5*twin} level={vdd}
Xf35   fine35  stepbit tstep={tstart+5*twin} level={vdd}
Xf36   fine36  stepbit tstep={tstart+5*twin} level={vdd}
Xf37   fine37  stepbit tstep={tstart+5*twin} level={vdd}
Xf38   fine38  stepbit tstep={tstart+5*twin} level={vdd}
Xf39   fine39  stepbit tstep={tstart+5*twin} level={vdd}
Xf40   fine40  stepbit tstep={tstart+5*twin} level={vdd}
Xf41   fine41  stepbit tstep={tstart+5*twin} level={vdd}
Xf42   fine42  stepbit tstep={tstart+5*twin} level={vdd}
Xf43   fine43  stepbit tstep={tstart+5*twin} level={vdd}
Xf44   fine44  stepbit tstep={tstart+5*twin} level={vdd}
Xf45   fine45  stepbit tstep={tstart+5*twin} level={vdd}
Xf46   fine46  stepbit tstep={tstart+5*twin} level={vdd}
Xf47   fine47  stepbit tstep={tstart+5*twin} level={vdd}
Xf48   fine48  stepbit tstep={tstart+6*twin} level={vdd}
Xf49   fine49  stepbit tstep={tstart+6*twin} level={vdd}
Xf50   fine50  stepbit tstep={tstart+6*twin} level={vdd}
Xf51   fine51  stepbit tstep={tstart+6*twin} level={vdd}
Xf52   fine52  stepbit tstep={tstart+6*twin} level={vdd}
Xf53   fine53  stepbit tstep={tstart+6*twin} level={vdd}
Xf54   fine54  stepbit tstep={tstart+6*twin} level={vdd}
Xf55   fine55  stepbit tstep={tstart+6*twin} level={vdd}
Xf56   fine56  stepbit tstep={tstart+6*twin} level={vdd}
Xf57   fine57  stepbit tstep={tstart+6*twin} level={vdd}
Xf58   fine58  stepbit tstep={tstart+6*twin} level={vdd}
Xf59   fine59  stepbit tstep={tstart+6*twin} level={vdd}
Xf60   fine60  stepbit tstep={tstart+6*twin} level={vdd}
Xf61   fine61  stepbit tstep={tstart+6*twin} level={vdd}
Xf62   fine62  stepbit tstep={tstart+7*twin} level={vdd}
Xf63   fine63  stepbit tstep={tstart+8*twin} level={vdd}

* ==============================================================================
* Run and measures
* ==============================================================================

* A 20 mV kick about the rest level starts the tank.  The operating point puts
* the kick across the coil's series loss, so a larger one starts a large
* current in the coil.
.ic v(tankp)={vrest+0.02} v(tankn)={vrest-0.02}
.options klu method=trap reltol=1e-5 abstol=1e-12 vntol=1e-7 chgtol=1e-17
.save v(tankp) v(tankn) v(xfine.sp) v(xfine.sn) i(Vfss) i(Vdd)

.control
set codes = ( 0 1 2 16 32 33 48 62 63 64 )
let tstart = 80n
let twin = 16n
let tsettle = 5n
let nper = 40
let tstop = tstart + 9*twin + 1n
let nrise = nper + 1
let nhalf = nper/2 + 1
tran 2.5p $&tstop 0 2.5p

* frequency of each code
let vd = v(tankp) - v(tankn)
let freq = vector(10)
let code = vector(10)
let index = 0
foreach value $codes
  let t0 = tstart + (index - 1)*twin + tsettle
  if index = 0
    let t0 = tstart - 15n
  end
  let t1 = t0 + nper*0.25n
  meas tran tcross trig vd val=0 td=$&t0 rise=1 targ vd val=0 td=$&t0 rise=$&nrise
  let th = t0 + nper*0.125n
  meas tran thalf trig vd val=0 td=$&th rise=1 targ vd val=0 td=$&th rise=$&nhalf
  let fhalf = nper/2/thalf
  meas tran vmax max vd from=$&t0 to=$&t1
  meas tran vsp avg v(xfine.sp) from=$&t0 to=$&t1
  meas tran itail avg i(Vfss) from=$&t0 to=$&t1
  let freq[index] = nper/tcross
  let code[index] = $value
  let fnow = freq[index]
  echo FINE code $value f_hz $&fnow f_late_hz $&fhalf amp_v $&vmax vsp_v $&vsp i_fine_a $&itail
  let index = index + 1
end

* step per unit between listed codes
let index = 1
while index < 10
  let step = (freq[index - 1] - freq[index])/(code[index] - code[index - 1])/1e3
  let first = code[index - 1]
  let last = code[index]
  echo STEP from $&first to $&last khz $&step
  let index = index + 1
end
let range = (freq[0] - freq[9])/1e6
echo RANGE mhz $&range

* simulation cost
rusage time trantime tranpoints traniter loadtime
.endc
.end
