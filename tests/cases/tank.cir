tank test case for the wrdata reader
* ==============================================================================
* tank.cir                  4 GHz differential sine and a 10 mA supply
* ==============================================================================

* tank swing, 0.8 V differential peak about 1.8 V
vtankp tankp 0 sin(1.8  0.4 4e9 0 0 90)
vtankn tankn 0 sin(1.8 -0.4 4e9 0 0 90)

* 10 mA supply load
vsupply vdd 0 1.8
rload   vdd 0 180

.control
set num_threads=1
tran 1p 0.8n 0 10p
wrdata tank.txt v(tankp) v(tankn) i(vsupply)
.endc
.end
