* ==============================================================================
* bbpd.spice                behavioural stand-in: strobe, sampler, retiming
* ==============================================================================
.subckt bbpd ref_clk div32r trim0 trim1 trim2 trim3 early vdd vss
.param replica=197e-12
ain    [ref_clk div32r] [refd divd] adc
astb   refd strobed rep
asamp  divd strobed NULL NULL raw NULL dff
ainv   refd refb inv
aret   raw refb NULL NULL earlyd NULL dff
aout   [earlyd strobed] [early strobe] dac
Rstb   strobe vss 1meg
.model adc  adc_bridge (in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12)
.model rep  d_buffer (rise_delay={replica} fall_delay={replica})
.model inv  d_inverter (rise_delay=1e-12 fall_delay=1e-12)
.model dff  d_dff (clk_delay=40e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12 ic=0)
.model dac  dac_bridge (out_low=0 out_high=1.8 t_rise=30e-12 t_fall=30e-12)
.ends bbpd
