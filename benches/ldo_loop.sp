LDO loop gain at light and heavy load
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/sousplit_ldo.spice
.param vdd=1.2
.option method=gear reltol=1e-4

* supply, reference and bias
vsupply vdd 0 {vdd}
vreference ref 0 0.9
rreference ref vref 1k
ibias_light vdd ib_light 40u
ibias_nominal vdd ib_nominal 40u
ibias_heavy vdd ib_heavy 40u

* one cell at each load: 10%, 100% and 150% of the core current
xlight vdd vref ib_light fb_light vref_f_light reg_light 0 sousplit_ldo
iload_light reg_light 0 0.55m
xnominal vdd vref ib_nominal fb_nominal vref_f_nominal reg_nominal 0 sousplit_ldo
iload_nominal reg_nominal 0 5.5m
xheavy vdd vref ib_heavy fb_heavy vref_f_heavy reg_heavy 0 sousplit_ldo
iload_heavy reg_heavy 0 8.25m

* break each loop at VFB, closed for DC through the inductor
lbreak_light reg_light fb_light 1e6
cinject_light inject fb_light 1
lbreak_nominal reg_nominal fb_nominal 1e6
cinject_nominal inject fb_nominal 1
lbreak_heavy reg_heavy fb_heavy 1e6
cinject_heavy inject fb_heavy 1
vinject inject 0 dc 0 ac 1

.control
set num_threads=1
* disable ngspice's transient fallback, so that an unconverged operating point fails the run
optran 1 1 1 0 1n 0
save reg_light fb_light reg_nominal fb_nominal reg_heavy fb_heavy
ac dec 50 10k 3g

* form the returned loop gain, phase 180 at low frequency
let fmhz = real(frequency)/1e6
let gain_light = db(v(reg_light)/v(fb_light))
let phase_light = 180/pi*cph(v(reg_light)/v(fb_light))
let gain_nominal = db(v(reg_nominal)/v(fb_nominal))
let phase_nominal = 180/pi*cph(v(reg_nominal)/v(fb_nominal))
let gain_heavy = db(v(reg_heavy)/v(fb_heavy))
let phase_heavy = 180/pi*cph(v(reg_heavy)/v(fb_heavy))

* read crossover and margin, light load first
meas ac ugf_mhz find fmhz when gain_light=0
meas ac pm_deg find phase_light when gain_light=0
meas ac ugf_nominal_mhz find fmhz when gain_nominal=0
meas ac pm_nominal_deg find phase_nominal when gain_nominal=0
meas ac ugf_mhz find fmhz when gain_heavy=0
meas ac pm_deg find phase_heavy when gain_heavy=0
rusage totalcputime
.endc
.end
