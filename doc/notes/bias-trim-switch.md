# bias: gain trim lost its top codes at slow

The gain trim first switched its PMOS units into ib_fine through standard NMOS switches of w = 1 to 4 um. At slow the switch sources sit at the fine pair's diode voltage (about 0.75 V) with only 1.71 V on the gates, so body effect left them too little overdrive, and ib_fine reached 61 uA at gain 15 instead of 75 uA (dco_bias bench, slow). The switches are now low-Vt devices of w = 2 to 8 um, so that each passes its units with the trim PMOS still in saturation.
