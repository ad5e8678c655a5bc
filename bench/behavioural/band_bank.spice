* ==============================================================================
* band_bank.spice           behavioural stand-in: binary band capacitor
* ==============================================================================
.subckt band_bank tankp tankn vdd vss band0 band1 band2 band3 band4 band5
.param cband=7.85f
Cb0   tankp xb0 {1*cband}
Sb0   xb0 tankn band0 vss sw
Cb1   tankp xb1 {2*cband}
Sb1   xb1 tankn band1 vss sw
Cb2   tankp xb2 {4*cband}
Sb2   xb2 tankn band2 vss sw
Cb3   tankp xb3 {8*cband}
Sb3   xb3 tankn band3 vss sw
Cb4   tankp xb4 {16*cband}
Sb4   xb4 tankn band4 vss sw
Cb5   tankp xb5 {32*cband}
Sb5   xb5 tankn band5 vss sw
.model sw sw (vt=0.9 vh=0.01 ron=1 roff=1e12)
.ends band_bank
