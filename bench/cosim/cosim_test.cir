cosim_test: hodpulse logic in d_cosim, fine code against a held early
* ==============================================================================
* cosim_test.cir            d_cosim hookup of the hodpulse logic
* ==============================================================================

.include header.spice

* ------------------------------------------------------------------------------
* Supply and stimulus
* ------------------------------------------------------------------------------

vsupply vdd 0 {vdd}

* 62.5 MHz logic clock with 100 ps edges through 50 ohm
vclock  clk_source 0 pulse(0 {vdd} 4n 100p 100p 7.9n 16n)
rclock  clk_source clk 50
cclock  clk 0 20f

* power-on reset, then early held at 1 to 1.5 us and at 0 after
vreset  rst_n 0 pwl(0 0 40n 0 40.1n {vdd})
vearly  early 0 pwl(0 {vdd} 1.5u {vdd} 1.5001u 0)

* divider code 12 (Johnson state 6, d2 high)
vhigh   high 0 {vdd}
vlow    low  0 0
rp0 high phase0 1k
rp1 high phase1 1k
rp2 high phase2 1k
rp3 high phase3 1k
rp4 high phase4 1k
rp5 high phase5 1k
rp6 low  phase6 1k
rp7 low  phase7 1k
rp8 high phase8 1k

* ------------------------------------------------------------------------------
* Bridges and logic
* ------------------------------------------------------------------------------

* Bridge delays are set to 10 ps because the XSPICE default is 1 ns. The two
* thresholds are equal so that a slow edge never reads as x, which the logic
* would take as a second clock edge.
.model to_digital adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model to_analog  dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1p t_rise=100p t_fall=100p)
.model logic d_cosim simulation="ivlng" sim_args=["hodpulse_cosim.vvp"]

ain [clk rst_n early phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7 phase8]
+ [d_clk d_rst_n d_early d_phase0 d_phase1 d_phase2 d_phase3 d_phase4 d_phase5 d_phase6 d_phase7 d_phase8]
+ to_digital

alogic [d_clk d_rst_n d_early d_phase0 d_phase1 d_phase2 d_phase3 d_phase4 d_phase5 d_phase6 d_phase7 d_phase8]
+ [d_band0 d_band1 d_band2 d_band3 d_band4 d_band5 d_fine0 d_fine1
+ d_fine2 d_fine3 d_fine4 d_fine5 d_fine6 d_fine7 d_fine8 d_fine9
+ d_fine10 d_fine11 d_fine12 d_fine13 d_fine14 d_fine15 d_fine16 d_fine17
+ d_fine18 d_fine19 d_fine20 d_fine21 d_fine22 d_fine23 d_fine24 d_fine25
+ d_fine26 d_fine27 d_fine28 d_fine29 d_fine30 d_fine31 d_fine32 d_fine33
+ d_fine34 d_fine35 d_fine36 d_fine37 d_fine38 d_fine39 d_fine40 d_fine41
+ d_fine42 d_fine43 d_fine44 d_fine45 d_fine46 d_fine47 d_fine48 d_fine49
+ d_fine50 d_fine51 d_fine52 d_fine53 d_fine54 d_fine55 d_fine56 d_fine57
+ d_fine58 d_fine59 d_fine60 d_fine61 d_fine62 d_fine63 d_gain0 d_gain1
+ d_gain2 d_gain3 d_trim0 d_trim1 d_trim2 d_trim3 d_width0 d_width1
+ d_inj_en d_div_rst d_locked ] logic

aout
+ [d_band0 d_band1 d_band2 d_band3 d_band4 d_band5 d_fine0 d_fine1
+ d_fine2 d_fine3 d_fine4 d_fine5 d_fine6 d_fine7 d_fine8 d_fine9
+ d_fine10 d_fine11 d_fine12 d_fine13 d_fine14 d_fine15 d_fine16 d_fine17
+ d_fine18 d_fine19 d_fine20 d_fine21 d_fine22 d_fine23 d_fine24 d_fine25
+ d_fine26 d_fine27 d_fine28 d_fine29 d_fine30 d_fine31 d_fine32 d_fine33
+ d_fine34 d_fine35 d_fine36 d_fine37 d_fine38 d_fine39 d_fine40 d_fine41
+ d_fine42 d_fine43 d_fine44 d_fine45 d_fine46 d_fine47 d_fine48 d_fine49
+ d_fine50 d_fine51 d_fine52 d_fine53 d_fine54 d_fine55 d_fine56 d_fine57
+ d_fine58 d_fine59 d_fine60 d_fine61 d_fine62 d_fine63 d_gain0 d_gain1
+ d_gain2 d_gain3 d_trim0 d_trim1 d_trim2 d_trim3 d_width0 d_width1
+ d_inj_en d_div_rst d_locked ]
+ [band0 band1 band2 band3 band4 band5 fine0 fine1
+ fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9
+ fine10 fine11 fine12 fine13 fine14 fine15 fine16 fine17
+ fine18 fine19 fine20 fine21 fine22 fine23 fine24 fine25
+ fine26 fine27 fine28 fine29 fine30 fine31 fine32 fine33
+ fine34 fine35 fine36 fine37 fine38 fine39 fine40 fine41
+ fine42 fine43 fine44 fine45 fine46 fine47 fine48 fine49
+ fine50 fine51 fine52 fine53 fine54 fine55 fine56 fine57
+ fine58 fine59 fine60 fine61 fine62 fine63 gain0 gain1
+ gain2 gain3 trim0 trim1 trim2 trim3 width0 width1
+ inj_en div_rst locked ]
+ to_analog

.control
tran 100p 3u
let code = 0
let code = code + v(fine0)/v(vdd)
let code = code + v(fine1)/v(vdd)
let code = code + v(fine2)/v(vdd)
let code = code + v(fine3)/v(vdd)
let code = code + v(fine4)/v(vdd)
let code = code + v(fine5)/v(vdd)
let code = code + v(fine6)/v(vdd)
let code = code + v(fine7)/v(vdd)
let code = code + v(fine8)/v(vdd)
let code = code + v(fine9)/v(vdd)
let code = code + v(fine10)/v(vdd)
let code = code + v(fine11)/v(vdd)
let code = code + v(fine12)/v(vdd)
let code = code + v(fine13)/v(vdd)
let code = code + v(fine14)/v(vdd)
let code = code + v(fine15)/v(vdd)
let code = code + v(fine16)/v(vdd)
let code = code + v(fine17)/v(vdd)
let code = code + v(fine18)/v(vdd)
let code = code + v(fine19)/v(vdd)
let code = code + v(fine20)/v(vdd)
let code = code + v(fine21)/v(vdd)
let code = code + v(fine22)/v(vdd)
let code = code + v(fine23)/v(vdd)
let code = code + v(fine24)/v(vdd)
let code = code + v(fine25)/v(vdd)
let code = code + v(fine26)/v(vdd)
let code = code + v(fine27)/v(vdd)
let code = code + v(fine28)/v(vdd)
let code = code + v(fine29)/v(vdd)
let code = code + v(fine30)/v(vdd)
let code = code + v(fine31)/v(vdd)
let code = code + v(fine32)/v(vdd)
let code = code + v(fine33)/v(vdd)
let code = code + v(fine34)/v(vdd)
let code = code + v(fine35)/v(vdd)
let code = code + v(fine36)/v(vdd)
let code = code + v(fine37)/v(vdd)
let code = code + v(fine38)/v(vdd)
let code = code + v(fine39)/v(vdd)
let code = code + v(fine40)/v(vdd)
let code = code + v(fine41)/v(vdd)
let code = code + v(fine42)/v(vdd)
let code = code + v(fine43)/v(vdd)
let code = code + v(fine44)/v(vdd)
let code = code + v(fine45)/v(vdd)
let code = code + v(fine46)/v(vdd)
let code = code + v(fine47)/v(vdd)
let code = code + v(fine48)/v(vdd)
let code = code + v(fine49)/v(vdd)
let code = code + v(fine50)/v(vdd)
let code = code + v(fine51)/v(vdd)
let code = code + v(fine52)/v(vdd)
let code = code + v(fine53)/v(vdd)
let code = code + v(fine54)/v(vdd)
let code = code + v(fine55)/v(vdd)
let code = code + v(fine56)/v(vdd)
let code = code + v(fine57)/v(vdd)
let code = code + v(fine58)/v(vdd)
let code = code + v(fine59)/v(vdd)
let code = code + v(fine60)/v(vdd)
let code = code + v(fine61)/v(vdd)
let code = code + v(fine62)/v(vdd)
let code = code + v(fine63)/v(vdd)
meas tran code_start find code at=0.3u
meas tran code_peak  find code at=1.5u
meas tran code_end   find code at=2.95u
meas tran band5      find v(band5) at=2.9u
meas tran band0      find v(band0) at=2.9u
meas tran inj        find v(inj_en) at=2.9u
meas tran divreset   find v(div_rst) at=2.9u
meas tran gain3      find v(gain3) at=2.9u
meas tran width1     find v(width1) at=2.9u
echo "cosim_test figures: code_start $&code_start code_peak $&code_peak code_end $&code_end"
echo "cosim_test levels: band5 $&band5 band0 $&band0 inj_en $&inj div_rst $&divreset gain3 $&gain3 width1 $&width1"
.endc

.end
