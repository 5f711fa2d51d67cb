* sousplit model: tank admittance and noise at one setting
.include ../spice/sousplit.sp
.include lo_load.sp

* the model sets these for each point; cs_osc is the pair's common source while oscillating
.param vtune_set=0.55 range_set=0 cs_osc=0.3

* whole circuit enabled, as in the other benches
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 0.2
vref vref_src 0 0.9
rref vref_src vref 1k
vtune vtune_src 0 {vtune_set}
rtune vtune_src vtune 1k
vrange range_src 0 {range_set}
rrange range_src range 1k
ven en_src 0 {vdd}
ren en_src en 100
xdut vdd 0 vref vtune range en outp outn sousplit
xloadp outp lo_load
xloadn outn lo_load

* differential test current into the drain taps
idrive xdut.xopen.dn xdut.xopen.dp dc 0 ac 1

* Holds the common source at its oscillating average. CS is a virtual ground for the differential tank, so
* the source only moves the pair's bias; 1 TOhm in series releases it.
vcs cs_src 0 {cs_osc}
rcs cs_src xdut.xopen.xcore.cs 1m

.control
set num_threads=1
* KLU stays off, because ngspice refuses .noise with it

* noise factor at the oscillating bias, first so that its plot is noise1
noise v(xdut.xopen.dp, xdut.xopen.dn) idrive lin 31 17e9 32e9
setplot noise1
wrdata tank_noise.txt inoise_spectrum

* admittance and node ratios at the oscillating bias
ac lin 31 17e9 32e9
let vdiff = v(xdut.xopen.dp)-v(xdut.xopen.dn)
let y = 1/vdiff
let r_end = v(xdut.xopen.gp)/vdiff
let r_tap1 = v(xdut.xopen.xcore.vgp1)/vdiff
let r_tap2 = v(xdut.xopen.xcore.vgp2)/vdiff
wrdata tank_osc.txt real(y) imag(y) real(r_end) imag(r_end) real(r_tap1) imag(r_tap1) real(r_tap2) imag(r_tap2)

* quiescent pair, source released
alter rcs = 1e12
ac lin 31 17e9 32e9
let y = 1/(v(xdut.xopen.dp)-v(xdut.xopen.dn))
wrdata tank_on.txt real(y) imag(y)

* pair disabled
alter ven dc=0
ac lin 31 17e9 32e9
let y = 1/(v(xdut.xopen.dp)-v(xdut.xopen.dn))
wrdata tank_off.txt real(y) imag(y)
echo "tank_runs = 4"
.endc
.end
