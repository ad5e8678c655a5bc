* ==============================================================================
* out_buffer.spice          behavioural stand-in: output loads only
* ==============================================================================
.subckt out_buffer tankp tankn outp outn ib_buf vdd vss
Rp     outp vdd 300
Rn     outn vdd 300
Idd    vdd  vss 1.4m
.ends out_buffer
