# band_bank: corner spread wider than the planned span allows for

The tank capacitance is about three quarters MIM (the centring capacitor, the bank and the stand-in loads), and the MIM moves by about 11% with the cap corner. Band 32 at fine 0 ran 5.8% below tt at slow and 6.3% above it at fast (dco bench with the fine pair, schematic), against the 4.5% that the 3.66 to 4.34 GHz span was planned for. The bank now spans 3.63 to 4.34 GHz at tt (band 63 at fine 64 to band 0 at fine 0, dco bench with the fine pair, schematic). Band 0 at slow then reaches 4.125 GHz and band 63 at fast 3.884 GHz, so the margin past 3.90 to 4.10 GHz is 16 to 25 MHz at the two ends, less than one fine range. Widening the bank further would push the largest step at slow past the 14 MHz it already reaches (14.4 MHz near 4.05 GHz, stand-in), so the span was left as it is.
