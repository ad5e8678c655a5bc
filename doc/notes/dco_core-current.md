# dco_core: first tail current over budget

The first cut mirrored 4.0 mA into pair A (80 to 1 from ib_core). With the fine pair's 1.8 mA the core drew 6.1 mA from the centre tap, 11.0 mW with the bias currents, against 10.5 mW for dco_core and fine_pair together. The amplitude at band 0 also reached 1.2 V differential peak at tt, above the 1.0 V that the div2 input and device ratings allow. The tail ratio is now 66 to 1 (3.3 mA), which gives about 9.5 mW and 0.85 V near 3.95 GHz at tt.
