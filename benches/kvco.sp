* sousplit tuning curve at 0.1 V steps
.include harness.sp

.param en_at=1p kick_amp=0 vtune_point=0.1

* Kick the taps near their final swing once the pair is on, so that the frequency settles within a few
* cycles even where the loop gain is least. The harness's own kick comes before the pair conducts.
ikick_late xdut.xopen.dn xdut.xopen.dp pulse(0 35m 400p 2p 2p 4p 1)
.param vtune_set={vtune_point}
.option method=trap klu

.control
set num_threads=1
* disable ngspice's transient fallback, so that an unconverged operating point fails the run
optran 1 1 1 0 1n 0
save outp outn xdut.vreg
let freq = vector(20)
let point = 0

* each range from vtune_min to vtune_max
foreach range 0 1
  foreach vtune 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0
    alterparam range_pick=$range
    alterparam vtune_point=$vtune
    reset
    tran 1p 4n 0 1p
    let vout = v(outp)-v(outn)
    meas tran period20 trig vout val=0 rise=1 td=3n targ vout val=0 rise=21 td=3n
    meas tran vout_max max vout from=3n to=4n
    meas tran vout_min min vout from=3n to=4n
    let freq[point] = 20/period20/1e9
    let f_point = freq[point]
    let s_point = 500*(vout_max-vout_min)
    echo "range $range vtune $vtune: f_ghz_point = $&f_point, vout_pk_mv_point = $&s_point"
    let point = point+1
  end
end

* steepest slope of each range at 0.1 V steps
let slope0 = 10*abs(freq[1,9]-freq[0,8])
let slope1 = 10*abs(freq[11,19]-freq[10,18])
let kvco0 = vecmax(slope0)
let kvco1 = vecmax(slope1)
echo "kvco0_ghz_v = $&kvco0"
echo "kvco1_ghz_v = $&kvco1"
rusage totalcputime
.endc
.end
