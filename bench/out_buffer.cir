* out_buffer testbench: swing, common mode, current, edges, duty and tank load
* ==============================================================================
* out_buffer.cir            CML output buffer driven by a sine tank
* ==============================================================================
.include header.spice
.include spice/out_buffer.spice

.param fin=4.0e9 amp=0.5 rsrc=10

* ------------------------------------------------------------------------------
* Supplies and reference current
* ------------------------------------------------------------------------------

Vdd    vdd    0      {vdd}
Vss    vss    0      0
Vref   vref   0      {vdd}
Iref   vref   ib_buf 50u

* ------------------------------------------------------------------------------
* Tank drive
* ------------------------------------------------------------------------------
* The tank rests at the coil's centre tap, 0.64 of vdd.  Each side swings
* amp/2 about it through rsrc, so amp is the differential peak.

Vcm    cm     0      {0.64*vdd}
Vtp    srcp   cm     dc 0 sin(0 {amp/2} {fin}) ac 0.5
Vtn    srcn   cm     dc 0 sin(0 {-amp/2} {fin}) ac -0.5
Rsp    srcp   tankp  {rsrc}
Rsn    srcn   tankn  {rsrc}

* ------------------------------------------------------------------------------
* Device under test and load
* ------------------------------------------------------------------------------

Xbuf   tankp  tankn  outp   outn   ib_buf vdd    vss    out_buffer
Cloadp outp   0      50f
Cloadn outn   0      50f

.control
set noaskquit
let fails = 0
let runs = 0
let vcm = 0

* quiescent point, without the reference current
op
let pbufmw = -i(Vdd) * v(vdd) * 1e3
let ibufma = -i(Vdd) * 1e3
let vcm = v(cm)
let vgate = v(xbuf.gp)
let vtail = v(xbuf.tail)
let vout = v(outp)
echo "out_tank_cm_v = $&vcm"
echo "out_quiescent_power_mw = $&pbufmw"
echo "out_quiescent_current_ma = $&ibufma"
echo "out_gate_bias_v = $&vgate"
echo "out_tail_v = $&vtail"
echo "out_output_level_v = $&vout"

* tank load from the small-signal admittance at 4 GHz
ac lin 1 4e9 4e9
let ctank = imag(i(Vtp) / v(tankp)) / (2 * pi * 4e9) * -1
let gtank = real(i(Vtp) / v(tankp)) * -1
let ctankff = ctank * 1e15
echo "out_small_signal_tank_load_ff = $&ctankff"
echo "out_tank_conductance_s = $&gtank"

* swing, common mode, edges, duty and large-signal tank load
foreach a 0.5 1.1
  foreach f 3.9e9 4.0e9 4.1e9
    let runs = runs + 1
    alterparam fin=$f
    alterparam amp=$a
    reset
    tran 0.5p 4n 0 2p
    let outd = v(outp) - v(outn)
    let outc = (v(outp) + v(outn)) / 2
    let tper = 1 / $f
    let tstart = 4n - 4 * tper

    * a failed measure keeps its last value, so each edge starts from -1
    let tr20 = -1
    let tr80 = -1
    let tf80 = -1
    let tf20 = -1
    let tr1 = -1
    let tf1 = -1
    let tr2 = -1

    * levels
    meas tran vhi MAX outd FROM=$&tstart TO=4n
    meas tran vlo MIN outd FROM=$&tstart TO=4n
    meas tran vsehi MAX v(outp) FROM=$&tstart TO=4n
    meas tran vselo MIN v(outp) FROM=$&tstart TO=4n
    meas tran vcmout AVG outc FROM=$&tstart TO=4n
    meas tran iavg AVG i(Vdd) FROM=$&tstart TO=4n
    meas tran tailmin MIN v(xbuf.tail) FROM=$&tstart TO=4n
    meas tran gatehi MAX v(xbuf.gp) FROM=$&tstart TO=4n

    * edges and duty
    let v20 = vlo + 0.2 * (vhi - vlo)
    let v80 = vlo + 0.8 * (vhi - vlo)
    meas tran tr20 WHEN outd=$&v20 RISE=1 TD=$&tstart
    meas tran tr80 WHEN outd=$&v80 RISE=1 TD=$&tr20
    meas tran tf80 WHEN outd=$&v80 FALL=1 TD=$&tstart
    meas tran tf20 WHEN outd=$&v20 FALL=1 TD=$&tf80
    meas tran tr1 WHEN outd=0 RISE=1 TD=$&tstart
    meas tran tf1 WHEN outd=0 FALL=1 TD=$&tr1
    meas tran tr2 WHEN outd=0 RISE=2 TD=$&tstart
    if tr20 < 0 or tr80 < 0 or tf80 < 0 or tf20 < 0
      let fails = fails + 1
    end
    if tr1 < 0 or tf1 < 0 or tr2 < 0
      let fails = fails + 1
    end

    * large-signal tank load, fundamental of the input current
    let wt = 2 * pi * $f * time
    let iin = -i(Vtp)
    let vin = v(tankp) - vcm
    let icos = iin * cos(wt)
    let isin = iin * sin(wt)
    let vcos = vin * cos(wt)
    let vsin = vin * sin(wt)
    meas tran ia INTEG icos FROM=$&tstart TO=4n
    meas tran ib INTEG isin FROM=$&tstart TO=4n
    meas tran va INTEG vcos FROM=$&tstart TO=4n
    meas tran vb INTEG vsin FROM=$&tstart TO=4n
    let cin = ((-ib) * va - ia * (-vb)) / (va * va + vb * vb) / (2 * pi * $f) * 1e15

    let vpp = vhi - vlo
    let vsepp = vsehi - vselo
    let duty = (tf1 - tr1) / (tr2 - tr1) * 100
    let trps = (tr80 - tr20) * 1e12
    let tfps = (tf20 - tf80) * 1e12
    let ima = -iavg * 1e3
    let pmw = -iavg * v(vdd)[0] * 1e3
    echo "out_amp_v = $a"
    echo "out_fin_hz = $f"
    echo "out_vpp_diff_v = $&vpp"
    echo "out_vpp_se_v = $&vsepp"
    echo "out_output_cm_v = $&vcmout"
    echo "out_current_ma = $&ima"
    echo "out_power_mw = $&pmw"
    echo "out_trise_ps = $&trps"
    echo "out_tfall_ps = $&tfps"
    echo "out_duty_pct = $&duty"
    echo "out_tank_load_ff = $&cin"
    echo "out_tail_min_v = $&tailmin"
    echo "out_gate_crest_v = $&gatehi"
  end
end
if runs < 6
  let fails = fails + 1
end
echo "out_runs = $&runs"
echo "out_fails = $&fails"
.endc
.end
