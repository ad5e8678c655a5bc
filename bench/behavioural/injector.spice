* ==============================================================================
* injector.spice            behavioural stand-in: switch across the tank
* ==============================================================================
* A pulse of 60 ps at each ref_clk rising edge, 50 ps after it, closes an
* ideal switch across the tank.
.subckt injector ref_clk tankp tankn inj_en width0 width1 vdd vss
.param ron=60
aclk   [ref_clk inj_en] [clkd end] adc
adly1  clkd late1 dly50
adly2  late1 late2 dly60
ainv   late2 late2b inv
aand   [late1 late2b end] pulsed and3
adac   [pulsed] [gate] dac
Sinj   tankp tankn gate vss sw
.model adc   adc_bridge (in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12)
.model dly50 d_buffer (rise_delay=50e-12 fall_delay=50e-12)
.model dly60 d_buffer (rise_delay=60e-12 fall_delay=60e-12)
.model inv   d_inverter (rise_delay=1e-12 fall_delay=1e-12)
.model and3  d_and (rise_delay=1e-12 fall_delay=1e-12)
.model dac   dac_bridge (out_low=0 out_high=1.8 t_rise=10e-12 t_fall=10e-12)
.model sw    sw (vt=0.9 vh=0.01 ron={ron} roff=1e9)
.ends injector
