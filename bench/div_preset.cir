* div2 and div16 testbench: start from a preset state without reset
* ==============================================================================
* div_preset.cir            first div32r edge after an initial-condition preset
* ==============================================================================
* preset.spice is written into the run folder by
*   python3 bench/divider_state.py STATE --vdd VDD --output RUN/preset.spice
* and holds the .ic lines and the predicted launch edge (preset_edge).
.include header.spice
.include spice/div2.spice
.include spice/div16.spice
.include preset.spice

.param fin=4.0e9 rsrc=100 amp=0.85

* ------------------------------------------------------------------------------
* Supplies, bias and tank drive
* ------------------------------------------------------------------------------
Vdd     vdd    0      {vdd}
Vref    vref   0      {vdd}
Iref    vref   ib_div 50u
Vcm     cm     0      {0.64*vdd}   $ the coil's centre tap
Vtp     srcp   cm     dc 0 sin(0 {amp/2} {fin})
Vtn     srcn   cm     dc 0 sin(0 {-amp/2} {fin})
Rsp     srcp   tankp  {rsrc}
Rsn     srcn   tankn  {rsrc}
Vrc     rcs    0      pulse(0 {vdd} 4.975n 50p 50p 3.95n 8n)
Rrc     rcs    ref_clk 100
Vrst    rst    0      0

* ------------------------------------------------------------------------------
* Devices under test and loads
* ------------------------------------------------------------------------------
xdiv2   tankp  tankn  clk4   d2     ib_div vdd    0      div2
xdiv16  clk4   d2     ref_clk div32r phase0 phase1 phase2 phase3 phase4 phase5
+ phase6 phase7 phase8 rst vdd 0 div16
Cdet    div32r 0      20f   $ detector input and wire
Cwclk4  clk4   0      8f    $ wire estimate
Cwd2    d2     0      5f    $ wire estimate
Cph0    phase0 0      5f
Cph1    phase1 0      5f
Cph2    phase2 0      5f
Cph3    phase3 0      5f
Cph4    phase4 0      5f
Cph5    phase5 0      5f
Cph6    phase6 0      5f
Cph7    phase7 0      5f
Cph8    phase8 0      5f

.option chgtol=1e-16

.control
set noaskquit
tran 2p 17.5n 0 2p
let period = 1/4e9
let vh = v(vdd)[0]/2
let td1 = -1
let td2 = -1
meas tran td1 when v(div32r)=$&vh rise=1
meas tran td2 when v(div32r)=$&vh rise=2

* The sampling edge that launched div32r is the last clk4d rise before it.
* It trails its clk4 edge by less than a period, so the clk4 rises before
* it name the launching edge.  Both searches are bounded by 40 edges.
let tcap = -1
let k = 1
while k <= 40
  let tnext = -1
  meas tran tnext when v(xdiv16.clk4d)=$&vh rise=$&k
  if tnext > 0
    if tnext < td1
      let tcap = tnext
    end
  end
  let k = k + 1
end
let edge = 0
let k = 1
while k <= 40
  let tnext = -1
  meas tran tnext when v(clk4)=$&vh rise=$&k
  if tnext > 0
    if tnext < tcap
      let edge = k
    end
  end
  let k = k + 1
end
let ratio = (td2 - td1)/period
let fails = 0
if tcap < 0
  let fails = fails + 1
end
if td2 < 0
  let fails = fails + 1
end
if edge <> preset_edge
  let fails = fails + 1
end
* The coupling capacitors of the input stage settle over the first 10 ns and
* move clk4 by up to 30 ps, so the first period is checked for its count only.
if abs(ratio - 32) > 0.25
  let fails = fails + 1
end
echo "div_preset_edge_predicted =" $&preset_edge
echo "div_preset_edge_measured =" $&edge
echo "div_preset_first_rise_ns =" $&td1
echo "div_preset_ratio =" $&ratio
echo "div_preset_fails =" $&fails
.endc
.end
