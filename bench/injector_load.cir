injector_load.cir -- tank and reference load of the idle injector
* ==============================================================================
* injector_load.cir         injector load on the tank and on ref_clk
* ==============================================================================
.include header.spice
.include spice/injector.spice

.param fosc=4e9
.csparam fosc={fosc}

* ------------------------------------------------------------------------------
* Supplies and drive
* ------------------------------------------------------------------------------
* The tank nodes swing in antiphase about the common mode at ct, so the load
* is taken with a differential drive. The switch gate is low between pulses.
Vdd     vdd    0  {vdd}
Vtp     tankp  0  dc {0.64*vdd} ac 0.5
Vtn     tankn  0  dc {0.64*vdd} ac 0.5 180
Vck     ref_clk 0 dc 0 ac 1
Ven     inj_en 0  {vdd}
Vw0     width0 0  0
Vw1     width1 0  {vdd}

xinj    ref_clk tankp tankn inj_en width0 width1 vdd 0 injector

.control
ac lin 1 $&fosc $&fosc
let ytank = -i(vtp)/0.5
let cload = 1e15*imag(ytank)/(2*pi*fosc)
let rload = 1/real(ytank)
let cref = 1e15*imag(-i(vck))/(2*pi*fosc)
echo "tank_load_ff" $&cload
echo "tank_loss_ohm" $&rload
echo "ref_clk_load_ff" $&cref
.endc
.end
