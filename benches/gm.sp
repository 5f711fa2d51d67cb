* split core negative conductance
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
* the core as its own configuration extracts it (make gm runs signoff extract first)
.include ../build/extracted/sousplit_core.spice
.include ../build/sousplit_buffer.spice
.include ../spice/sousplit_coil.sp
.include ../spice/sousplit_load_coil.sp
.include lo_load.sp

.param vdd=1.2
.param range_level=0
.param vtune_level=0.1
.temp 27

* ideal regulator and buffer bias
vreg vreg 0 0.9
vsup vdd 0 {vdd}
ibias vdd ib 45u

* controls
ven en 0 0.9
vrange range 0 {range_level}
vtune vtune 0 {vtune_level}

* core on its tank, with the buffer on the taps
xcore vreg 0 dp dn gp gn en range vtune sousplit_core
xtank gp dp vreg dn gn sousplit_coil
xbuf vdd vreg ib dp dn outp outn 0 sousplit_buffer
xload outp outn vdd sousplit_load_coil
xloadp outp lo_load
xloadn outn lo_load

* differential test current into the taps
idrive dn dp dc 0 ac 1

.control
set num_threads=1

* admittance with the pair enabled, then disabled
ac lin 141 5e9 40e9
let y_on = 1/(v(dp)-v(dn))
alter ven dc=0
ac lin 141 5e9 40e9
let y_off = 1/(v(dp)-v(dn))
let g_on_ms = 1000*real(ac1.y_on)
let b_on_ms = 1000*imag(ac1.y_on)
let g_off_ms = 1000*real(y_off)
wrdata gm.txt g_on_ms b_on_ms g_off_ms
echo "gm_points = 141"
.endc
.end
