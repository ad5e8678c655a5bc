ref_rx.cir -- reference receiver at both ends of the reference range
* ==============================================================================
* ref_rx.cir                receiver edges, delay, logic clock and power
* ==============================================================================
.include header.spice
.include spice/ref_rx.spice
.include spice/injector.spice

.param fhigh=128.1e6 flow=121.9e6
.param thigh={1/fhigh} tlow={1/flow}
.csparam thigh={thigh} tlow={tlow} supply={vdd}

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------
Vdd     vdd   0  {vdd}
Vddh    vddh  0  {vdd}
Vrefh   refsh 0  pulse(0 {vdd} 1n 100p 100p {thigh/2-100p} {thigh})
Rrefh   refsh refh  50
Vrefl   refsl 0  pulse(0 {vdd} 1n 100p 100p {tlow/2-100p} {tlow})
Rrefl   refsl refl  50
Ven     inj_en 0 {vdd}

* ------------------------------------------------------------------------------
* Receivers with their loads
* ------------------------------------------------------------------------------
* The receiver at the top of the range has its own supply for the power
* figure, and the one at the bottom holds its dynamic nodes longest.
xrxh    refh  clkh  logh  vddh 0 ref_rx
xinjh   clkh  vdd   vdd   inj_en 0 vdd vdd 0 injector
Cstrh   clkh  0  15f    $ bbpd strobe replica input
Cdivh   clkh  0  5f     $ div16 reference input
Cwrefh  clkh  0  20f    $ wire estimate, reference bus
Clogh   logh  0  30f    $ logic clock tree

xrxl    refl  clkl  logl  vdd  0 ref_rx
xinjl   clkl  vdd   vdd   inj_en 0 vdd vdd 0 injector
Cstrl   clkl  0  15f    $ bbpd strobe replica input
Cdivl   clkl  0  5f     $ div16 reference input
Cwrefl  clkl  0  20f    $ wire estimate, reference bus
Clogl   logl  0  30f    $ logic clock tree

.options method=trap
.control
tran 1p 60n 0 5p
let half = supply/2
let lo = 0.1*supply
let hi = 0.9*supply
meas tran tref  when v(refh)=half rise=4
meas tran tclk  when v(clkh)=half rise=4
meas tran tclkf when v(clkh)=half fall=4
meas tran treff when v(refh)=half fall=4
meas tran r10   when v(clkh)=lo rise=4
meas tran r90   when v(clkh)=hi rise=4
meas tran f90   when v(clkh)=hi fall=4
meas tran f10   when v(clkh)=lo fall=4
meas tran l1    when v(logh)=half rise=2
meas tran l2    when v(logh)=half rise=3
meas tran lf    when v(logh)=half fall=3
meas tran cl1   when v(logl)=half rise=2
meas tran cl2   when v(logl)=half rise=3
meas tran ipwr  avg i(vddh) from=10n to=60n
let tfrom = l2 - 4n
meas tran tprev when v(clkh)=half rise=1 from=$&tfrom
let delay = 1e12*(tclk - tref)
let logic_delay = 1e12*(l2 - tprev)
let delayfall = 1e12*(tclkf - treff)
let rise = 1e12*(r90 - r10)
let fall = 1e12*(f10 - f90)
let period_high = 1e9*(l2 - l1)
let period_low = 1e9*(cl2 - cl1)
let duty = (lf - l1)/(l2 - l1)
let power = -1e6*ipwr*supply
echo "ref_clk_delay_ps"      $&delay
echo "ref_clk_delay_fall_ps" $&delayfall
echo "ref_clk_rise_ps"       $&rise
echo "ref_clk_fall_ps"       $&fall
echo "clk_logic_period_high_ns" $&period_high
echo "clk_logic_period_low_ns"  $&period_low
echo "clk_logic_duty"        $&duty
echo "clk_logic_delay_ps"    $&logic_delay
echo "ref_rx_power_uw"       $&power
set wr_singlescale
set wr_vecnames
wrdata edges.txt v(clkh) v(logh) v(clkl) v(logl)
.endc
.end
