* ==============================================================================
* bias.spice                behavioural stand-in of the bias block
* ==============================================================================
.subckt bias vdd vss ib_core ib_fine ib_buf ib_div ib_tap gain0 gain1 gain2 gain3
Rcore  ib_core vss 10k
Rfine  ib_fine vss 10k
Rbuf   ib_buf  vss 10k
Rdiv   ib_div  vss 10k
Rtap   ib_tap  vss 10k
Idd    vdd     vss 0.2m
.ends bias
