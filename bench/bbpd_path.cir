* bbpd replica against the injector and divider paths
* ==============================================================================
* bbpd_path.cir             strobe replica against the paths it copies
* ==============================================================================
.include header.spice
.include spice/ref_rx.spice
.include spice/injector.spice
.include spice/div2.spice
.include spice/div16.spice
.include spice/bbpd.spice

* Tank amplitude follows the corner: 0.5 V differential peak at slow, 1.0 V at
* fast and 0.75 V at tt, picked from the supply of the header.
.param fosc=4.0e9 inj=1
.param amp={vdd < 1.75 ? 0.5 : (vdd > 1.85 ? 1.0 : 0.75)}

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------

Vdd    vdd    0      {vdd}
Vss    vss    0      0
Iref   vdd    ib_div 50u

* ------------------------------------------------------------------------------
* Reference and logic inputs
* ------------------------------------------------------------------------------

Vref   refsrc 0      pulse(0 {vdd} 1n 100p 100p 3.9n 8n)
Rref   refsrc ref    50
Vrst   rst    0      pwl(0 {vdd} 2n {vdd} 2.1n 0)
Ven    inj_en 0      {inj*vdd}
Vw0    width0 0      0
Vw1    width1 0      {vdd}
Vt0    trim0  0      0
Vt1    trim1  0      0
Vt2    trim2  0      0
Vt3    trim3  0      {vdd}

* ------------------------------------------------------------------------------
* Tank
* ------------------------------------------------------------------------------
* A driven sine through 10 ohm stands in for the oscillator, so the divider
* path is timed from a known crossing.

Vtp    srcp   0      sin({vdd} {amp/2} {fosc})
Vtn    srcn   0      sin({vdd} {-amp/2} {fosc})
Rsp    srcp   tankp  10
Rsn    srcn   tankn  10

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------

Xrx    ref    ref_clk clk_logic vdd vss ref_rx
Xinj   ref_clk tankp tankn inj_en width0 width1 vdd vss injector
Xdiv2  tankp  tankn  clk4   d2     ib_div vdd    vss    div2
Xdiv16 clk4   d2     ref_clk div32r ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 rst vdd vss div16
Xpd    ref_clk div32r trim0 trim1 trim2 trim3 early vdd vss bbpd
Cwref  ref_clk vss   20f                               $ wire estimate
Cwdiv  div32r vss    10f                               $ wire estimate
Clog   clk_logic vss 30f
Cph0   ph0    vss    5f
Cph1   ph1    vss    5f
Cph2   ph2    vss    5f
Cph3   ph3    vss    5f
Cph4   ph4    vss    5f
Cph5   ph5    vss    5f
Cph6   ph6    vss    5f
Cph7   ph7    vss    5f
Cph8   ph8    vss    5f
Cearly early  vss    5f

.control
set noaskquit

* injector: ref_clk to the centre of the switch gate pulse
tran 1p 36n 0 4p
let half = v(vdd)[0] / 2
meas tran tref WHEN v(ref_clk)=$&half RISE=3
meas tran tgr WHEN v(xinj.gate)=$&half RISE=1 TD=tref
meas tran tgf WHEN v(xinj.gate)=$&half FALL=1 TD=tgr
let dinj = ((tgr + tgf) / 2 - tref) * 1e12
let wpulse = (tgf - tgr) * 1e12

* strobe replica from the same edge
meas tran tstb WHEN v(xpd.strobe)=$&half RISE=1 TD=tref
let drep = (tstb - tref) * 1e12
echo "result injector_ref_to_pulse_centre_ps $&dinj pulse_width_ps $&wpulse"
set dinjv = "$&dinj"
set drepv = "$&drep"

* divider, in a second run with injection off, because the pulses move the
* driven tank's crossings.  The div2 stages are timed one by one, each from
* the first crossing after the previous one, so no stage is taken a period
* late.  From clk4 to div32r the bench gives the delay modulo one tank period,
* because the divider's own clock chain sets the whole number of periods.
alterparam inj = 0
reset
tran 1p 36n 0 4p
let half = v(vdd)[0] / 2
let tank = v(tankp) - v(tankn)
let cml = v(xdiv2.cmlp) - v(xdiv2.cmln)
meas tran tdiv WHEN v(div32r)=$&half RISE=LAST
let tstart = tdiv - 2n
meas tran t0 WHEN tank=0 RISE=1 TD=$&tstart
meas tran t1 WHEN cml=0 RISE=1 TD=t0
meas tran t2 WHEN v(xdiv2.s1p)=$&half RISE=1 TD=t1
meas tran t3 WHEN v(xdiv2.s5)=$&half FALL=1 TD=t2
meas tran t4 WHEN v(xdiv2.s2)=$&half RISE=1 TD=t3
meas tran t5 WHEN v(xdiv2.s3)=$&half FALL=1 TD=t4
meas tran t6 WHEN v(clk4)=$&half RISE=1 TD=t5
let tback = tdiv - 250p
meas tran t7 WHEN v(clk4)=$&half RISE=1 TD=$&tback
let din = (t6 - t0) * 1e12
let dcml = (t1 - t0) * 1e12
let dac = (t2 - t1) * 1e12
let dchain = (t6 - t2) * 1e12
let dmod = (tdiv - t7) * 1e12
let base = $dinjv + din + dmod
let rmod = ($drepv - base) - 250 * floor(($drepv - base) / 250)
echo "result div2_tank_to_clk4_ps $&din cml_ps $&dcml first_inverter_ps $&dac squaring_chain_ps $&dchain"
echo "result clk4_to_div32r_ps $&dmod plus_n_periods"
echo "result path_ps $&base plus_n_periods replica_ps $drepv replica_minus_path_modulo_250ps_ps $&rmod"
.endc
.end
