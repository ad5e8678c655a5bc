* ==============================================================================
* div16.spice               behavioural stand-in: Johnson counter, retiming
* ==============================================================================
.subckt div16 clk4 d2 ref_clk div32r
+ phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7 phase8 rst vdd vss
ain    [clk4 d2 ref_clk rst] [clk4d d2d refd rstraw] adc
async  rstraw refd NULL rstd NULL dffr
aj0    q7b d2d NULL rstd q0 q0b dff
aj1    q0 d2d NULL rstd q1 q1b dff
aj2    q1 d2d NULL rstd q2 q2b dff
aj3    q2 d2d NULL rstd q3 q3b dff
aj4    q3 d2d NULL rstd q4 q4b dff
aj5    q4 d2d NULL rstd q5 q5b dff
aj6    q5 d2d NULL rstd q6 q6b dff
aj7    q6 d2d NULL rstd q7 q7b dff
aret   q7 clk4d NULL NULL div32d NULL dff
asnap0 q0 clk4d NULL NULL s0 NULL dff
asnap1 q1 clk4d NULL NULL s1 NULL dff
asnap2 q2 clk4d NULL NULL s2 NULL dff
asnap3 q3 clk4d NULL NULL s3 NULL dff
asnap4 q4 clk4d NULL NULL s4 NULL dff
asnap5 q5 clk4d NULL NULL s5 NULL dff
asnap6 q6 clk4d NULL NULL s6 NULL dff
asnap7 q7 clk4d NULL NULL s7 NULL dff
asnap8 d2d clk4d NULL NULL s8 NULL dff
aout   [div32d s0 s1 s2 s3 s4 s5 s6 s7 s8] [div32r phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7 phase8] dac
.model adc  adc_bridge (in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12)
.model dff  d_dff (clk_delay=40e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12 ic=0)
.model dffr d_dff (clk_delay=40e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12 ic=0)
.model dac  dac_bridge (out_low=0 out_high=1.8 t_rise=15e-12 t_fall=15e-12)
.ends div16
