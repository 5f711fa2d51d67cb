* buffer input capacitance at 24 GHz
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/sousplit_buffer.spice
.include ../spice/sousplit_load_coil.sp
.include lo_load.sp

.param vdd=1.2
.temp 27

* supplies and bias
Vdd vdd 0 {vdd}
Vreg vreg 0 0.9
Ibias vdd ib 45u

* differential drive at the drain-tap level
Vinp inp 0 dc 0.9 ac 1
Vinn inn 0 dc 0.9 ac 1 180

* buffer and its loads
X1 vdd vreg ib inp inn outp outn 0 sousplit_buffer
XL outp outn vdd sousplit_load_coil
XLP outp lo_load
XLN outn lo_load

.control
set num_threads=1
ac lin 1 24e9 24e9

* report capacitance and conductance seen at INP
let cin_ff = 1e15 * imag(-i(vinp)) / (2 * pi * 24e9)
let gin_us = 1e6 * real(-i(vinp))
echo "cin_ff = $&cin_ff"
echo "gin_us = $&gin_us"
.endc
.end
