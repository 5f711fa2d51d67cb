* sousplit tuning curve point
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include harness.sp

.temp 27
.param vtune_point=0.55
.param range_pick=0
.param vtune_set={vtune_point} kick_amp=200u
* KLU speeds these transients up by about a third; the noise bench keeps the default solver
.option method=trap klu

.control
set num_threads=1
optran 1 1 1 0 1n 0
save outp outn
tran 0.5p 12n 0 0.5p
let vout = v(outp)-v(outn)
meas tran period20 trig vout val=0 rise=1 td=8n targ vout val=0 rise=21 td=8n
meas tran vout_max max vout from=8n to=12n
meas tran vout_min min vout from=8n to=12n
let f_ghz = 20/period20/1e9
let vout_pk_mv = 500*(vout_max-vout_min)
echo "f_ghz = $&f_ghz"
echo "vout_pk_mv = $&vout_pk_mv"
.endc
.end
