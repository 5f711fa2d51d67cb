LDO loop gain at light and heavy load and with the whole circuit
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/sousplit_ldo.spice
.include ../build/sousplit_core.spice
.include ../build/sousplit_buffer.spice
.include ../build/sousplit_bias.spice
.include ../spice/sousplit.sp
.include lo_load.sp
.param vdd=1.2 vtune_min=0.1 vtune_max=1.0
.option method=gear reltol=1e-4

* supply, reference and bias
vsupply vdd 0 {vdd}
vreference ref 0 0.9
rreference ref vref 1k
ibias_light vdd ib_light 40u
ibias_nominal vdd ib_nominal 40u
ibias_heavy vdd ib_heavy 40u

* one cell at each ideal load: 10%, 100% and 150% of the core current
xlight vdd vref ib_light fb_light vref_f_light reg_light 0 sousplit_ldo
iload_light reg_light 0 0.55m
xnominal vdd vref ib_nominal fb_nominal vref_f_nominal reg_nominal 0 sousplit_ldo
iload_nominal reg_nominal 0 5.5m
xheavy vdd vref ib_heavy fb_heavy vref_f_heavy reg_heavy 0 sousplit_ldo
iload_heavy reg_heavy 0 8.25m

* whole circuit at mid-tune in range 0, enabled and disabled
vtune vtune_src 0 {(vtune_min+vtune_max)/2}
rtune vtune_src vtune 1k
vrange range_src 0 0
rrange range_src range 1k
ven_on en_on_src 0 {vdd}
ren_on en_on_src en_on 100
ven_off en_off_src 0 0
ren_off en_off_src en_off 100
xon vdd 0 vref vtune range en_on outp_on outn_on fb_on reg_on sousplit_open
xloadp_on outp_on lo_load
xloadn_on outn_on lo_load
xoff vdd 0 vref vtune range en_off outp_off outn_off fb_off reg_off sousplit_open
xloadp_off outp_off lo_load
xloadn_off outn_off lo_load

* break each loop at VFB, closed for DC through the inductor
lbreak_light reg_light fb_light 1e6
cinject_light inject fb_light 1
lbreak_nominal reg_nominal fb_nominal 1e6
cinject_nominal inject fb_nominal 1
lbreak_heavy reg_heavy fb_heavy 1e6
cinject_heavy inject fb_heavy 1
lbreak_on reg_on fb_on 1e6
cinject_on inject fb_on 1
lbreak_off reg_off fb_off 1e6
cinject_off inject fb_off 1
vinject inject 0 dc 0 ac 1

.control
set num_threads=1
* disable ngspice's transient fallback, so that an unconverged operating point fails the run
optran 1 1 1 0 1n 0
save reg_light fb_light reg_nominal fb_nominal reg_heavy fb_heavy reg_on fb_on reg_off fb_off
ac dec 50 1k 3g

* form the returned loop gains, phase 180 at low frequency, principal value so that a margin reads directly
let fmhz = real(frequency)/1e6
let gain_light = db(v(reg_light)/v(fb_light))
let phase_light = 180/pi*ph(v(reg_light)/v(fb_light))
let gain_nominal = db(v(reg_nominal)/v(fb_nominal))
let phase_nominal = 180/pi*ph(v(reg_nominal)/v(fb_nominal))
let gain_heavy = db(v(reg_heavy)/v(fb_heavy))
let phase_heavy = 180/pi*ph(v(reg_heavy)/v(fb_heavy))
let gain_on = db(v(reg_on)/v(fb_on))
let phase_on = 180/pi*ph(v(reg_on)/v(fb_on))
let gain_off = db(v(reg_off)/v(fb_off))
let phase_off = 180/pi*ph(v(reg_off)/v(fb_off))

* read crossover and margin at each load
meas ac ugf_mhz find fmhz when gain_light=0
meas ac pm_deg find phase_light when gain_light=0
meas ac ugf_nominal_mhz find fmhz when gain_nominal=0
meas ac pm_nominal_deg find phase_nominal when gain_nominal=0
meas ac ugf_mhz find fmhz when gain_heavy=0
meas ac pm_deg find phase_heavy when gain_heavy=0
meas ac ugf_mhz find fmhz when gain_on=0
meas ac pm_deg find phase_on when gain_on=0
meas ac ugf_mhz find fmhz when gain_off=0
meas ac pm_deg find phase_off when gain_off=0

* low-frequency loop gain with the whole circuit as the load
meas ac gain_10k_db find gain_on at=10e3
meas ac gain_10k_off_db find gain_off at=10e3
* VREG at the operating point of each ideal load, for the crossing record
op
let vreg_light = v(reg_light)
let vreg_nominal = v(reg_nominal)
let vreg_heavy = v(reg_heavy)
echo "vreg_light_v = $&vreg_light"
echo "vreg_nominal_v = $&vreg_nominal"
echo "vreg_heavy_v = $&vreg_heavy"
rusage totalcputime
.endc
.end
