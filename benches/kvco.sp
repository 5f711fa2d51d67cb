* sousplit frequency at one tuning voltage
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include harness.sp

.temp 27
.param vdd=1.2
.param vtune_point=0.5
.param range_pick=0
.param vtune_set={vtune_point} en_at=1p kick_amp=10m
* KLU speeds these transients up by about a third; the noise bench keeps the default solver
.option method=trap klu

.control
set num_threads=1
* disable ngspice's transient fallback, so that an unconverged operating point fails the run
optran 1 1 1 0 1n 0
save outp outn xdut.vreg
tran 1p 3n 0 1p

* read the last ns
let vout = v(outp)-v(outn)
meas tran period20 trig vout val=0 rise=1 td=2n targ vout val=0 rise=21 td=2n
meas tran vout_max max vout from=2n to=3n
meas tran vout_min min vout from=2n to=3n
meas tran vreg_avg avg xdut.vreg from=2n to=3n
let f_ghz = 20/period20/1e9
let vout_pk_mv = 500*(vout_max-vout_min)
echo "f_ghz = $&f_ghz"
echo "vout_pk_mv = $&vout_pk_mv"
echo "vreg_v = $&vreg_avg"
rusage totalcputime
.endc
.end
