* sousplit tank coil alone
.include ../spice/sousplit_coil.sp

xcoil gp dp ct dn gn sousplit_coil
vct ct 0 0
itap dn dp dc 0 ac 1
iend gn gp dc 0 ac 0

.control
set num_threads=1
let omega = 2*pi*24e9

* drive the drain taps, gate ends open; the winding's own gain, then the gain at the core's pins
ac lin 1 24e9 24e9
let gain = mag((v(xcoil.gp_c)-v(xcoil.gn_c))/(v(xcoil.dp_c)-v(xcoil.dn_c)))
let gain_pins = mag((v(gp)-v(gn))/(v(dp)-v(dn)))
print gain gain_pins

* drive the gate ends, taps open
alter itap ac=0
alter iend ac=1
ac lin 1 24e9 24e9
let zhalf = (v(gp)-v(gn))/2
let lhalf_ph = imag(zhalf)/omega*1e12
let q = imag(zhalf)/real(zhalf)
print lhalf_ph q
.endc
.end
