* ==============================================================================
* div2.spice                behavioural stand-in: comparator and toggle
* ==============================================================================
.subckt div2 tankp tankn clk4 d2 ib_div vdd vss
.param delay=60e-12
Bdiff  diff vss V = v(tankp)-v(tankn)
adiff  [diff] [clkd] adc
aclk   clkd clkdly buf
atog   one clkdly NULL NULL d2d NULL tff
aout   [clkdly d2d] [clk4 d2] dac
aone   one hi
.model adc  adc_bridge (in_low=0 in_high=0 rise_delay=1e-12 fall_delay=1e-12)
.model buf  d_buffer (rise_delay={delay} fall_delay={delay})
.model tff  d_tff (clk_delay=30e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12 ic=0)
.model dac  dac_bridge (out_low=0 out_high=1.8 t_rise=15e-12 t_fall=15e-12)
.model hi   d_pullup
.ends div2
