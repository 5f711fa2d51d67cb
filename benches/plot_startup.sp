* sousplit start-up waveform
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include harness.sp

.temp 27
.param vdd=1.08
.param range_pick=0 tune_pick=0 en_at=1p kick_amp=140u
* KLU speeds these transients up by about a third; the noise bench keeps the default solver
.option method=trap klu

.control
set num_threads=1
optran 1 1 1 0 1n 0
save outp outn xdut.vreg
tran 0.5p 6n 0 0.5p
let vout = v(outp)-v(outn)
wrdata startup.txt vout xdut.vreg
echo "points = 1"
.endc
.end
