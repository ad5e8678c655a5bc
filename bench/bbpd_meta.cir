* bbpd StrongARM balance point, resolution and metastability
* ==============================================================================
* bbpd_meta.cir             StrongARM balance point and regeneration time
* ==============================================================================
.include header.spice
.include spice/bbpd.spice

.param tdiv=1.3n

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

Vdd    vdd    0      {vdd}
Vss    vss    0      0

* ------------------------------------------------------------------------------
* Reference clock
* ------------------------------------------------------------------------------

Vref   refsrc 0      pulse(0 {vdd} 1n 100p 100p 3.9n 8n)
Rref   refsrc refin  50
XNr1   r1     refin  vss    vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPr1   r1     refin  vdd    vdd sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNr2   ref_clk r1    vss    vss sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPr2   ref_clk r1    vdd    vdd sky130_fd_pr__pfet_01v8 w=4   l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cother ref_clk 0     20f

* ------------------------------------------------------------------------------
* Divided clock, one rising edge at tdiv
* ------------------------------------------------------------------------------

Vdiv   divsrc 0      pwl(0 0 {tdiv} 0 {tdiv+100p} {vdd})
Rdiv   divsrc divin  50
XNd1   v1     divin  vss    vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPd1   v1     divin  vdd    vdd sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNd2   div32r v1     vss    vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPd2   div32r v1     vdd    vdd sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cwdiv  div32r 0      8f                                $ wire estimate

* ------------------------------------------------------------------------------
* Device under test, centre trim code
* ------------------------------------------------------------------------------

Vt0    trim0  0      0
Vt1    trim1  0      0
Vt2    trim2  0      0
Vt3    trim3  0      {vdd}
Xpd    ref_clk div32r trim0 trim1 trim2 trim3 early vdd vss bbpd
Cearly early  0      5f

.control
set noaskquit

* strobe time and the source-to-div32r lag
tran 0.5p 2.95n 0 1p
let half = v(vdd)[0] / 2
meas tran tstb WHEN v(xpd.strobe)=$&half RISE=1
meas tran tdv WHEN v(div32r)=$&half RISE=1
let lag = tdv - 1.3e-9
set tstbv = "$&tstb"
set lagv = "$&lag"

* balance point by bisection, bounded by a count
let lo = $tstbv - $lagv - 100e-12
let hi = $tstbv - $lagv + 150e-12
set lov = "$&lo"
set hiv = "$&hi"
repeat 18
  let mid = ($lov + $hiv) / 2
  set midv = "$&mid"
  alterparam tdiv = $midv
  reset
  tran 0.5p 2.95n 0 1p
  let half = v(vdd)[0] / 2
  meas tran qend FIND v(xpd.q) AT=2.9n
  if qend > half
    set lov = "$midv"
  else
    set hiv = "$midv"
  end
end
let tbal = ($lov + $hiv) / 2
let width = ($hiv - $lov) * 1e15
set tbalv = "$&tbal"
set widthv = "$&width"

* balance point against the strobe edge, and the decision time on each side
foreach delta -10e-12 -1e-12 -0.1e-12 -0.01e-12 0.01e-12 0.1e-12 1e-12 10e-12
  let tset = $tbalv + $delta
  alterparam tdiv = $&tset
  reset
  tran 0.5p 2.95n 0 1p
  let half = v(vdd)[0] / 2
  let split = abs(v(xpd.o1) - v(xpd.o2))
  meas tran ts WHEN v(xpd.strobe)=$&half RISE=1
  meas tran td WHEN v(div32r)=$&half RISE=1
  meas tran tdec WHEN split=$&half RISE=1
  meas tran qend FIND v(xpd.q) AT=2.9n
  let offps = (td - ts) * 1e12
  let decps = (tdec - ts) * 1e12
  echo "result delta_ps $delta div32r_minus_strobe_ps $&offps decision_ps $&decps q $&qend"
end
echo "result bisection_width_fs $widthv"
.endc
.end
