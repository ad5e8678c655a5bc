fine_pair fine range, end steps and tail headroom from averaged periods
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
* Code 0 runs until tstart, and codes 1, 32, 33, 63 and 64 follow, one window
* of twin each, at gain 8.  Then every fine bit falls and two holds of tgain
* keep code 0 at gain 0 and then at gain 15.  A jump of the gain code moves ct
* by up to 0.12 V for 30 to 75 ns while tap_reg recovers, so each gain hold is
* read only at its end, and bench/fine_ends.py fails the run where ct has not
* settled by then.  The script reads the same schedule from this deck.

.param gain=8 gainlow=0 gainhigh=15 band=32
.param tstart=100n twin=16n tgain=90n tedge=100p rdrv=500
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

.subckt finebit out tstep=0
Vbit   drv  0    PWL(0 0 {tstep} 0 {tstep+tedge} {vdd}
+                    {tstart+5*twin} {vdd} {tstart+5*twin+tedge} 0)
Rdrv   drv  out  {rdrv}
.ends finebit

.subckt gainbit out weight=1
.param level8={vdd*(floor(gain/weight)%2)}
.param level0={vdd*(floor(gainlow/weight)%2)}
.param level15={vdd*(floor(gainhigh/weight)%2)}
Vbit   drv  0    PWL(0 0 0.5n 0 {0.5n+tedge} {level8}
+                    {tstart+5*twin} {level8} {tstart+5*twin+tedge} {level0}
+                    {tstart+5*twin+tgain} {level0} {tstart+5*twin+tgain+tedge} {level15})
Rdrv   drv  out  {rdrv}
.ends gainbit

.subckt bandbit out level=0
Vbit   drv  0    PWL(0 0 0.5n 0 {0.5n+tedge} {level})
Rdrv   drv  out  {rdrv}
.ends bandbit

Xg0    gain0 gainbit weight=1
Xg1    gain1 gainbit weight=2
Xg2    gain2 gainbit weight=4
Xg3    gain3 gainbit weight=8

Xb0    band0 bandbit level={vdd*(floor(band/1)%2)}
Xb1    band1 bandbit level={vdd*(floor(band/2)%2)}
Xb2    band2 bandbit level={vdd*(floor(band/4)%2)}
Xb3    band3 bandbit level={vdd*(floor(band/8)%2)}
Xb4    band4 bandbit level={vdd*(floor(band/16)%2)}
Xb5    band5 bandbit level={vdd*(floor(band/32)%2)}

Xf0    fine0   finebit tstep={tstart+0*twin}
Xf1    fine1   finebit tstep={tstart+1*twin}
Xf2    fine2   finebit tstep={tstart+1*twin}
Xf3    fine3   finebit tstep={tstart+1*twin}
Xf4    fine4   finebit tstep={tstart+1*twin}
Xf5    fine5   finebit tstep={tstart+1*twin}
Xf6    fine6   finebit tstep={tstart+1*twin}
Xf7    fine7   finebit tstep={tstart+1*twin}
Xf8    fine8   finebit tstep={tstart+1*twin}
Xf9    fine9   finebit tstep={tstart+1*twin}
Xf10   fine10  finebit tstep={tstart+1*twin}
Xf11   fine11  finebit tstep={tstart+1*twin}
Xf12   fine12  finebit tstep={tstart+1*twin}
Xf13   fine13  finebit tstep={tstart+1*twin}
Xf14   fine14  finebit tstep={tstart+1*twin}
Xf15   fine15  finebit tstep={tstart+1*twin}
Xf16   fine16  finebit tstep={tstart+1*twin}
Xf17   fine17  finebit tstep={tstart+1*twin}
Xf18   fine18  finebit tstep={tstart+1*twin}
Xf19   fine19  finebit tstep={tstart+1*twin}
Xf20   fine20  finebit tstep={tstart+1*twin}
Xf21   fine21  finebit tstep={tstart+1*twin}
Xf22   fine22  finebit tstep={tstart+1*twin}
Xf23   fine23  finebit tstep={tstart+1*twin}
Xf24   fine24  finebit tstep={tstart+1*twin}
Xf25   fine25  finebit tstep={tstart+1*twin}
Xf26   fine26  finebit tstep={tstart+1*twin}
Xf27   fine27  finebit tstep={tstart+1*twin}
Xf28   fine28  finebit tstep={tstart+1*twin}
Xf29   fine29  finebit tstep={tstart+1*twin}
Xf30   fine30  finebit tstep={tstart+1*twin}
Xf31   fine31  finebit tstep={tstart+1*twin}
Xf32   fine32  finebit tstep={tstart+2*twin}
Xf33   fine33  finebit tstep={tstart+3*twin}
Xf34   fine34  finebit tstep={tstart+3*twin}
Xf35   fine35  finebit tstep={tstart+3*twin}
Xf36   fine36  finebit tstep={tstart+3*twin}
Xf37   fine37  finebit tstep={tstart+3*twin}
Xf38   fine38  finebit tstep={tstart+3*twin}
Xf39   fine39  finebit tstep={tstart+3*twin}
Xf40   fine40  finebit tstep={tstart+3*twin}
Xf41   fine41  finebit tstep={tstart+3*twin}
Xf42   fine42  finebit tstep={tstart+3*twin}
Xf43   fine43  finebit tstep={tstart+3*twin}
Xf44   fine44  finebit tstep={tstart+3*twin}
Xf45   fine45  finebit tstep={tstart+3*twin}
Xf46   fine46  finebit tstep={tstart+3*twin}
Xf47   fine47  finebit tstep={tstart+3*twin}
Xf48   fine48  finebit tstep={tstart+3*twin}
Xf49   fine49  finebit tstep={tstart+3*twin}
Xf50   fine50  finebit tstep={tstart+3*twin}
Xf51   fine51  finebit tstep={tstart+3*twin}
Xf52   fine52  finebit tstep={tstart+3*twin}
Xf53   fine53  finebit tstep={tstart+3*twin}
Xf54   fine54  finebit tstep={tstart+3*twin}
Xf55   fine55  finebit tstep={tstart+3*twin}
Xf56   fine56  finebit tstep={tstart+3*twin}
Xf57   fine57  finebit tstep={tstart+3*twin}
Xf58   fine58  finebit tstep={tstart+3*twin}
Xf59   fine59  finebit tstep={tstart+3*twin}
Xf60   fine60  finebit tstep={tstart+3*twin}
Xf61   fine61  finebit tstep={tstart+3*twin}
Xf62   fine62  finebit tstep={tstart+3*twin}
Xf63   fine63  finebit tstep={tstart+4*twin}

* ==============================================================================
* Run and waveforms
* ==============================================================================

* A 20 mV kick about the rest level starts the tank.  The operating point puts
* the kick across the coil's series loss, so a larger one starts a large
* current in the coil.
.ic v(tankp)={vrest+0.02} v(tankn)={vrest-0.02}
.options klu method=trap reltol=1e-5 abstol=1e-12 vntol=1e-7 chgtol=1e-17
.save v(tankp) v(tankn) v(ct) v(xfine.sp) v(xfine.sn) i(Vfss)
.save @m.xfine.xmtp.msky130_fd_pr__nfet_01v8[vdsat] @m.xfine.xmtn.msky130_fd_pr__nfet_01v8[vdsat]

.control
let tstop = 100n + 5*16n + 2*90n + 1n
tran 2.5p $&tstop 0 2.5p
let satp = @m.xfine.xmtp.msky130_fd_pr__nfet_01v8[vdsat]
let satn = @m.xfine.xmtn.msky130_fd_pr__nfet_01v8[vdsat]
let sp = v(xfine.sp)
let sn = v(xfine.sn)
let ifine = i(Vfss)
set wr_singlescale
set wr_vecnames
wrdata ends.txt v(tankp) v(tankn) v(ct) sp sn satp satn ifine
rusage time trantime tranpoints traniter loadtime
.endc
.end
