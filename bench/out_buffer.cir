* out_buffer testbench: swing, edges, duty and tank load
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
* Tank common mode by corner
* ------------------------------------------------------------------------------
* The mean common mode of the oscillator in the dco testbench (dco_core note,
* section 2).  slow and fast_hot share 125 C and 1.71 V, so the process is
* read from the kit's oxide corner (+1 at ss, 0 at tt, -1 at ff) and the
* temperature from temper.

.param process={(sw_tox_lv_corner - 4.148e-9)/1.5e-10}
Bcm    cm     0      v={process > 0.5 ? (temper < 0 ? 0.77 : 0.74) : (process < -0.5 ? (temper > 50 ? 0.74 : 0.64) : 0.69)}

* ------------------------------------------------------------------------------
* Tank drive
* ------------------------------------------------------------------------------
* Each side swings amp/2 about the common mode through rsrc, so amp is the
* differential peak.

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

* quiescent supply, without the reference current
let vcm = 0
op
let pbufmw = -i(Vdd) * v(vdd) * 1e3
let vcm = v(cm)
let vgate = v(xbuf.gp)
let vtail = v(xbuf.tail)
echo "result power_mw $&pbufmw"
echo "result tank_cm_v $&vcm gate_bias_v $&vgate tail_v $&vtail"

* tank load from the small-signal admittance at 4 GHz
ac lin 1 4e9 4e9
let ctank = imag(i(Vtp) / v(tankp)) / (2 * pi * 4e9) * -1
let gtank = real(i(Vtp) / v(tankp)) * -1
let ctankff = ctank * 1e15
echo "result small_signal_tank_load_ff $&ctankff tank_conductance_s $&gtank"

* swing, edges, duty and large-signal tank load
foreach a 0.5 0.85 1.0
  foreach f 3.9e9 4.0e9 4.1e9
    alterparam fin=$f
    alterparam amp=$a
    reset
    tran 0.5p 4n 0 2p
    let outd = v(outp) - v(outn)
    let tper = 1 / $f
    let tstart = 4n - 4 * tper
    meas tran vhi MAX outd FROM=$&tstart TO=4n
    meas tran vlo MIN outd FROM=$&tstart TO=4n
    meas tran vsehi MAX v(outp) FROM=$&tstart TO=4n
    meas tran vselo MIN v(outp) FROM=$&tstart TO=4n
    let v20 = vlo + 0.2 * (vhi - vlo)
    let v80 = vlo + 0.8 * (vhi - vlo)
    meas tran tr20 WHEN outd=$&v20 RISE=1 TD=$&tstart
    meas tran tr80 WHEN outd=$&v80 RISE=1 TD=tr20
    meas tran tf80 WHEN outd=$&v80 FALL=1 TD=$&tstart
    meas tran tf20 WHEN outd=$&v20 FALL=1 TD=tf80
    let trise = tr80 - tr20
    let tfall = tf20 - tf80
    meas tran tr1 WHEN outd=0 RISE=1 TD=$&tstart
    meas tran tf1 WHEN outd=0 FALL=1 TD=tr1
    meas tran tr2 WHEN outd=0 RISE=2 TD=$&tstart
    meas tran iavg AVG i(Vdd) FROM=$&tstart TO=4n
    meas tran tailmin MIN v(xbuf.tail) FROM=$&tstart TO=4n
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
    let trps = trise * 1e12
    let tfps = tfall * 1e12
    let pmw = -iavg * v(vdd)[0] * 1e3
    echo "result amp $a freq $f vpp_diff $&vpp vpp_se $&vsepp trise_ps $&trps tfall_ps $&tfps duty_pct $&duty power_mw $&pmw tank_load_ff $&cin tail_min_v $&tailmin"
  end
end
.endc
.end
