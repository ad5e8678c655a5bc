# band_bank: slow pull-downs left a bit half closed

With pull-downs of w = 0.42 um and l = 1 um, a bit turned on from the open state discharged its plates through tens of kilohms. At slow the MSB nodes were still near 1 V twenty nanoseconds after the code changed, so the switch saw little gate drive and band 32 ran about 300 MHz above its settled frequency. The pull-downs are now w = 1 um and l = 0.15 um (about 1 kohm), which settles the largest bit within a nanosecond. They add no loss once a bit is closed, because the switch holds both of its nodes near the differential midpoint. The pull-ups stay weak, since an open bit loads the tank through them.
