* dco_coil.cir: differential inductance and Q of the coil fixture
.include header.spice
.include bench/coil.spice

Vct    ct   0  0.76    $ tank common mode at tt
Xcoil  tankp tankn ct 0 coil
Iac    tankn  tankp  DC 0 AC 1
.ac lin 3 3.5g 4.5g

.control
run
let z = v(tankp) - v(tankn)
let q = imag(z)/real(z)
let ldiff = imag(z)/(2*pi*frequency)
let rp = real(z) + imag(z)*imag(z)/real(z)
print frequency q ldiff rp
quit
.endc
.end
