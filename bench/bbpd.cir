* bbpd testbench: strobe delay over trim codes, decision polarity, power
* ==============================================================================
* bbpd.cir                  strobe replica delay, early polarity and power
* ==============================================================================
.include header.spice
.include spice/bbpd.spice

.param b0=0 b1=0 b2=0 b3=1 tdiv=9.3n first=0

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

Vdd    vdd    0      {vdd}
Vddpd  vddpd  0      {vdd}
Vss    vss    0      0

* ------------------------------------------------------------------------------
* Reference clock
* ------------------------------------------------------------------------------
* 50 ohm source with 100 ps edges into two kit inverters standing in for
* ref_rx.  Cother is the injector and div16 share of the ref_clk load.

Vref   refsrc 0      pulse(0 {vdd} 1n 100p 100p 3.9n 8n)
Rref   refsrc refin  50
XNr1   r1     refin  vss    vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPr1   r1     refin  vdd    vdd sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNr2   ref_clk r1    vss    vss sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPr2   ref_clk r1    vdd    vdd sky130_fd_pr__pfet_01v8 w=4   l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cother ref_clk 0     20f

* ------------------------------------------------------------------------------
* Divided clock
* ------------------------------------------------------------------------------
* Same kind of source.  div32r starts at level first, drops after the first
* strobe and rises near the second one at tdiv, so each decision changes early.

Vdiv   divsrc 0      pwl(0 {first} 5n {first} 5.1n 0 {tdiv} 0 {tdiv+100p} {vdd})
Rdiv   divsrc divin  50
XNd1   v1     divin  vss    vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPd1   v1     divin  vdd    vdd sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNd2   div32r v1     vss    vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPd2   div32r v1     vdd    vdd sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Trim code and device under test
* ------------------------------------------------------------------------------

Vt0    trim0  0      {b0*vdd}
Vt1    trim1  0      {b1*vdd}
Vt2    trim2  0      {b2*vdd}
Vt3    trim3  0      {b3*vdd}

Xpd    ref_clk div32r trim0 trim1 trim2 trim3 early vddpd vss bbpd
Cearly early  0      5f

.control
set noaskquit

* strobe delay at every trim code, first reference edge
let code = 0
while code < 16
  let c0 = code % 2
  let c1 = floor(code / 2) % 2
  let c2 = floor(code / 4) % 2
  let c3 = floor(code / 8) % 2
  alterparam b0 = $&c0
  alterparam b1 = $&c1
  alterparam b2 = $&c2
  alterparam b3 = $&c3
  reset
  tran 1p 2.5n 0 2p
  let half = v(vdd)[0] / 2
  meas tran tref WHEN v(ref_clk)=$&half RISE=1
  meas tran tstb WHEN v(xpd.strobe)=$&half RISE=1 TD=tref
  let dps = (tstb - tref) * 1e12
  echo "result trim $&code strobe_delay_ps $&dps"
  let code = code + 1
end

* power at the centre code over one reference period
alterparam b0 = 0
alterparam b1 = 0
alterparam b2 = 0
alterparam b3 = 1
reset
tran 1p 18n 0 2p
let half = v(vdd)[0] / 2
meas tran ipd AVG i(Vddpd) FROM=9n TO=17n
let pmw = -ipd * v(vdd)[0] * 1e3
echo "result power_mw $&pmw"
meas tran tref WHEN v(ref_clk)=$&half RISE=2
meas tran tstb WHEN v(xpd.strobe)=$&half RISE=1 TD=tref
meas tran tdv WHEN v(div32r)=$&half RISE=1 TD=6n
let lag = tdv - 9.3e-9
set lagv = "$&lag"
set tstbv = "$&tstb"

* polarity: div32r 60 ps before the strobe must give 1, and 160 ps after it 0.
* The late side allows for the sampler's own delay after the strobe edge,
* which bbpd_meta measures.
foreach sign -1 1
  let tedge = $tstbv - $lagv + 50e-12 + $sign * 110e-12
  alterparam tdiv = $&tedge
  if $sign < 0
    alterparam first = 0
  else
    alterparam first = 1.8
  end
  reset
  tran 1p 19n 0 2p
  let half = v(vdd)[0] / 2
  meas tran tr2 WHEN v(ref_clk)=$&half RISE=2
  meas tran ts2 WHEN v(xpd.strobe)=$&half RISE=1 TD=tr2
  meas tran td2 WHEN v(div32r)=$&half RISE=1 TD=6n
  meas tran tf2 WHEN v(ref_clk)=$&half FALL=2
  meas tran e1 FIND v(early) AT=12n
  meas tran e2 FIND v(early) AT=16n
  meas tran echg WHEN v(early)=$&half CROSS=LAST
  meas tran emin MIN v(early) FROM=16n TO=18.5n
  meas tran emax MAX v(early) FROM=16n TO=18.5n
  let offps = (td2 - ts2) * 1e12
  let chgps = (echg - tf2) * 1e12
  let ripple = emax - emin
  echo "result offset_ps $&offps early_before $&e1 early_after $&e2 change_after_ref_fall_ps $&chgps ripple_16_to_18p5ns_v $&ripple"
end
.endc
.end
