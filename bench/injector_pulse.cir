injector_pulse.cir -- switch gate pulse at each width code
* ==============================================================================
* injector_pulse.cir        pulse width and delay of the switch drive
* ==============================================================================
.include header.spice
.include spice/ref_rx.spice
.include spice/injector.spice

.param tref=8n
.csparam supply={vdd}

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
Vdd     vdd   0  {vdd}
Vref    refs  0  pulse(0 {vdd} 1n 100p 100p {tref/2-100p} {tref})
Rref    refs  ref  50
Ven     inj_en 0 {vdd}
Vw0     width0 0 pwl(0 0 9n 0 9.1n {vdd} 17n {vdd} 17.1n 0 25n 0 25.1n {vdd})
Vw1     width1 0 pwl(0 0 17n 0 17.1n {vdd})

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
* The tank is held at its rest point, ct at 0.64 of vdd, so the pulse sees
* the switch's own load.
Vcm     cm    0  {0.64*vdd}
xrx     ref ref_clk clk_logic vdd 0 ref_rx
xinj    ref_clk cm cm inj_en width0 width1 vdd 0 injector
Cstrobe ref_clk   0  15f    $ bbpd strobe replica input
Cdiv16  ref_clk   0  5f     $ div16 reference input
Cwref   ref_clk   0  20f    $ wire estimate, reference bus
Clogic  clk_logic 0  30f    $ logic clock tree

.options method=trap
.control
tran 1p 33n 0 2p
let half = supply/2
let ck = v(ref_clk)
let gt = v(xinj.gate)
let k = 0
while k < 4
  let t0 = 1n + k*8n
  let t1 = t0 + 2n
  meas tran tr when v(ref)=half rise=1 from=$&t0 to=$&t1
  meas tran tc when v(ref_clk)=half rise=1 from=$&t0 to=$&t1
  meas tran ga when v(xinj.gate)=half rise=1 from=$&t0 to=$&t1
  meas tran gf when v(xinj.gate)=half fall=1 from=$&t0 to=$&t1
  meas tran gmax max v(xinj.gate) from=$&t0 to=$&t1
  let width = 1e12*(gf - ga)
  let centre = 1e12*((ga + gf)/2 - tr)
  let clkdelay = 1e12*(tc - tr)
  echo "code" $&k "width_ps" $&width "centre_ps" $&centre "refclk_ps" $&clkdelay "peak_v" $&gmax
  let k = k + 1
end
.endc
.end
