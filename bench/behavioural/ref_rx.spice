* ==============================================================================
* ref_rx.spice              behavioural stand-in: comparator and divider
* ==============================================================================
.subckt ref_rx ref ref_clk clk_logic vdd vss
Cin    ref vss 10f
aref   [ref] [refd] adc
arx    refd refdly buf
atog   one refdly NULL NULL logicd NULL tff
aout   [refdly logicd] [ref_clk clk_logic] dac
aone   one hi
.model adc  adc_bridge (in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12)
.model buf  d_buffer (rise_delay=50e-12 fall_delay=50e-12)
.model tff  d_tff (clk_delay=30e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12 ic=0)
.model dac  dac_bridge (out_low=0 out_high=1.8 t_rise=20e-12 t_fall=20e-12)
.model hi   d_pullup
.ends ref_rx
