* div2 and div16 testbench: division, delay, duty, power, tank load and phase code
* ==============================================================================
* div_chain.cir             dividers from a sine tank through reset release
* ==============================================================================
.include header.spice
.include spice/div2.spice
.include spice/div16.spice

.param fin=4.0e9 rsrc=100 amp=0.5

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
Vdd2    vdd2   0      {vdd}
Vdd16   vdd16  0      {vdd}
Vdd     vdd    0      {vdd}
Vref    vref   0      {vdd}
Iref    vref   ib_div 50u

* ------------------------------------------------------------------------------
* Tank drive
* ------------------------------------------------------------------------------
* The tank rests at the coil's centre tap, 0.64 of vdd.  Each side swings
* amp/2 about it through rsrc, and the differential voltage rises through
* zero at t = 0.
Vcm     cm     0      {0.64*vdd}
Vtp     srcp   cm     dc 0 sin(0 {amp/2} {fin})
Vtn     srcn   cm     dc 0 sin(0 {-amp/2} {fin})
Rsp     srcp   tankp  {rsrc}
Rsn     srcn   tankn  {rsrc}

* ------------------------------------------------------------------------------
* Reference and reset
* ------------------------------------------------------------------------------
* ref_clk rises at 5 ns + k 8 ns with 50 ps edges through 100 ohm.  rst is
* released 1 ns after the edge at 13 ns, so the count starts on the edge at
* 21 ns.
Vrc     rcs    0      pulse(0 {vdd} 4.975n 50p 50p 3.95n 8n)
Rrc     rcs    ref_clk 100
Vrst    rsts   0      pwl(0 {vdd} 14n {vdd} 14.05n 0)
Rrst    rsts   rst    100

* ------------------------------------------------------------------------------
* Devices under test
* ------------------------------------------------------------------------------
xdiv2   tankp  tankn  clk4   d2     ib_div vdd2   0      div2
xdiv16  clk4   d2     ref_clk div32r phase0 phase1 phase2 phase3 phase4 phase5
+ phase6 phase7 phase8 rst vdd16 0 div16

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
Cdet    div32r 0      10f   $ detector input
Cwdiv   div32r 0      10f   $ wire estimate, div16 to bbpd
Cwclk4  clk4   0      8f    $ wire estimate, div2 to div16
Cwd2    d2     0      5f    $ wire estimate, div2 to div16
Cph0    phase0 0      5f
Cph1    phase1 0      5f
Cph2    phase2 0      5f
Cph3    phase3 0      5f
Cph4    phase4 0      5f
Cph5    phase5 0      5f
Cph6    phase6 0      5f
Cph7    phase7 0      5f
Cph8    phase8 0      5f
Crc     ref_clk 0     5f    $ div16 share of the ref_clk wire
Crst    rst    0      5f    $ wire estimate, logic to div16

* The default charge tolerance lets the time step collapse on a ref_clk edge
* at 17 ns, so it is tightened a hundredfold.  Without the wire load on rst
* the step still collapsed there at ss -40 C.
.option chgtol=1e-16

* Both ends of the oscillator's amplitude window are run at every frequency.
.control
set noaskquit
let fails = 0
let runs = 0
let vcm = 0
op
let vcm = v(cm)
echo "div_tank_cm_v =" $&vcm
foreach aset 0.5 1.1
foreach fset 3.9e9 4.0e9 4.1e9
  let runs = runs + 1
  alterparam fin=$fset
  alterparam amp=$aset
  reset
  tran 2p 40n 0 2p
  let period = 1/$fset
  let vh = v(vdd)[0]/2

  * div2's own figures come from 32 tank periods after 30 ns, so that they
  * do not wait on div32r
  let tw0 = 30n
  let tw1 = 30n + 32*period

  * a failed measure keeps its last value, so every one starts from -1
  let tr0 = -1
  let td1 = -1
  let td2 = -1
  let tc = -1
  let tk = -1
  let tka = -1
  let tkb = -1
  let tkc = -1

  * division and release latency
  meas tran tr0 when v(ref_clk)=$&vh rise=3
  meas tran td1 when v(div32r)=$&vh rise=1 td=$&tr0
  meas tran td2 when v(div32r)=$&vh rise=2 td=$&tr0
  let ratio = (td2 - td1)/period
  let latency = (td1 - tr0)*1e9
  if abs(ratio - 32) > 0.01
    let fails = fails + 1
  end
  if tr0 < 0
    let fails = fails + 1
  end
  if td1 < 0
    let fails = fails + 1
  end

  * delay from the rising tank crossing
  let tlook = td2 - period
  let vdiff = v(tankp) - v(tankn)
  meas tran tc when vdiff=0 rise=1 td=$&tlook
  let delay = (td2 - tc)*1e12
  meas tran tk when v(clk4)=$&vh rise=1 td=$&tc
  let tin = (tk - tc)*1e12

  * clk4 duty cycle
  meas tran tka when v(clk4)=$&vh rise=1 td=$&tw0
  meas tran tkb when v(clk4)=$&vh fall=1 td=$&tka
  meas tran tkc when v(clk4)=$&vh rise=2 td=$&tw0
  let duty = (tkb - tka)/(tkc - tka)
  if tc < 0
    let fails = fails + 1
  end
  if tk < 0
    let fails = fails + 1
  end
  if tka < 0
    let fails = fails + 1
  end
  if tkb < 0
    let fails = fails + 1
  end
  if tkc < 0
    let fails = fails + 1
  end

  * power over 32 tank periods
  meas tran i2 avg i(Vdd2) from=$&tw0 to=$&tw1
  meas tran i16 avg i(Vdd16) from=$&tw0 to=$&tw1
  let p2 = -i2*v(vdd)[0]
  let p16 = -i16*v(vdd)[0]

  * tank load on tankp
  meas tran vpeak max v(srcp) from=$&tw0 to=$&tw1
  let omega = 2*pi*$fset
  let vac = (vpeak - vcm)*sin(omega*time)
  let slope = (vpeak - vcm)*omega*cos(omega*time)
  let itank = (v(srcp) - v(tankp))/1e2
  let qc = itank*slope
  let qq = slope*slope
  let qg = itank*vac
  let qv = vac*vac
  meas tran aqc integ qc from=$&tw0 to=$&tw1
  meas tran aqq integ qq from=$&tw0 to=$&tw1
  meas tran aqg integ qg from=$&tw0 to=$&tw1
  meas tran aqv integ qv from=$&tw0 to=$&tw1
  let cload = aqc/aqq
  let rload = aqv/aqg

  * phase code, read at each sampling edge, decoded to the count
  let seq = vector(34)
  let errs = 0
  let k = 1
  while k <= 34
    let ts = -1
    meas tran ts when v(xdiv16.clk4d)=$&vh rise=$&k td=$&td1
    if ts < 0
      let errs = errs + 1
    end
    meas tran b0 find v(phase0) at=$&ts
    meas tran b1 find v(phase1) at=$&ts
    meas tran b2 find v(phase2) at=$&ts
    meas tran b3 find v(phase3) at=$&ts
    meas tran b4 find v(phase4) at=$&ts
    meas tran b5 find v(phase5) at=$&ts
    meas tran b6 find v(phase6) at=$&ts
    meas tran b7 find v(phase7) at=$&ts
    meas tran b8 find v(phase8) at=$&ts
    let ones = (b0 gt vh) + (b1 gt vh) + (b2 gt vh) + (b3 gt vh) + (b4 gt vh) + (b5 gt vh) + (b6 gt vh) + (b7 gt vh)
    if b0 gt vh
      let state = ones
    else
      let state = 16 - ones
    end
    let count = 2*state + 1 - (b8 gt vh)
    if count > 31
      let count = count - 32
    end
    let seq[k-1] = count
    if k > 1
      let step = count - seq[k-2]
      if step < 0
        let step = step + 32
      end
      if step <> 1
        let errs = errs + 1
      end
    end
    let k = k + 1
  end
  let fails = fails + errs

  * clock levels and d2 duty cycle
  meas tran ckhi max v(clk4) from=$&tw0 to=$&tw1
  meas tran cklo min v(clk4) from=$&tw0 to=$&tw1
  meas tran d2hi max v(d2) from=$&tw0 to=$&tw1
  meas tran d2lo min v(d2) from=$&tw0 to=$&tw1
  let tda = -1
  let tdb = -1
  let tdc = -1
  meas tran tda when v(d2)=$&vh rise=1 td=$&tw0
  meas tran tdb when v(d2)=$&vh fall=1 td=$&tda
  meas tran tdc when v(d2)=$&vh rise=2 td=$&tw0
  let d2duty = (tdb - tda)/(tdc - tda)

  * d2 alone, over 64 tank periods from a fixed time, so that div2 is judged
  * apart from div16's sampling
  let tqa = -1
  let tqb = -1
  meas tran tqa when v(d2)=$&vh rise=1 td=22n
  meas tran tqb when v(d2)=$&vh rise=33 td=22n
  let d2ratio = (tqb - tqa)/period
  if abs(d2ratio - 64) > 0.02
    let fails = fails + 1
  end
  if tda < 0
    let fails = fails + 1
  end
  if tdb < 0
    let fails = fails + 1
  end
  if tdc < 0
    let fails = fails + 1
  end
  let rail = 0.1*v(vdd)[0]
  if cklo > rail
    let fails = fails + 1
  end
  if ckhi < v(vdd)[0] - rail
    let fails = fails + 1
  end
  if d2lo > rail
    let fails = fails + 1
  end
  if d2hi < v(vdd)[0] - rail
    let fails = fails + 1
  end

  * input stage operating point
  meas tran vtail min v(xdiv2.tail) from=$&tw0 to=$&tw1
  meas tran vtailavg avg v(xdiv2.tail) from=$&tw0 to=$&tw1
  meas tran vgate avg v(xdiv2.gp) from=$&tw0 to=$&tw1
  meas tran vgatehi max v(xdiv2.gp) from=$&tw0 to=$&tw1
  meas tran vgatelo min v(xdiv2.gp) from=$&tw0 to=$&tw1
  meas tran cmlhi max v(xdiv2.cmln) from=$&tw0 to=$&tw1
  meas tran cmllo min v(xdiv2.cmln) from=$&tw0 to=$&tw1
  let gateswing = (vgatehi - vgatelo)/$aset
  let cmlswing = cmlhi - cmllo

  echo "div_amp_v =" $aset
  echo "div_fin_ghz =" $fset
  echo "div_ratio =" $&ratio
  echo "div_release_latency_ns =" $&latency
  echo "div_delay_tank_to_div32r_ps =" $&delay
  echo "div_tank_to_clk4_ps =" $&tin
  echo "div_clk4_duty =" $&duty
  echo "div_div2_power_w =" $&p2
  echo "div_div16_power_w =" $&p16
  echo "div_tank_load_f =" $&cload
  echo "div_tank_load_parallel_ohm =" $&rload
  echo "div_phase_errors =" $&errs
  echo "div_phase_sequence =" $&seq
  echo "div_clk4_low_v =" $&cklo
  echo "div_clk4_high_v =" $&ckhi
  echo "div_d2_low_v =" $&d2lo
  echo "div_d2_high_v =" $&d2hi
  echo "div_d2_duty =" $&d2duty
  echo "div_d2_ratio =" $&d2ratio
  echo "div_tail_min_v =" $&vtail
  echo "div_tail_mean_v =" $&vtailavg
  echo "div_gate_bias_v =" $&vgate
  echo "div_gate_crest_v =" $&vgatehi
  echo "div_gate_to_tank_ratio =" $&gateswing
  echo "div_cml_swing_v =" $&cmlswing
end
end
if runs < 6
  let fails = fails + 1
end
echo "div_runs =" $&runs
echo "div_fails =" $&fails
.endc
.end
