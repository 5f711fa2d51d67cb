* sousplit tuning ends of both ranges
.include harness.sp

.param kick_amp=200u
* KLU speeds these transients up by about a third; the noise bench keeps the default solver
.option method=trap klu

.control
set num_threads=1
* disable ngspice's transient fallback, so that an unconverged operating point fails the run
optran 1 1 1 0 1n 0
save outp outn xdut.xopen.dp xdut.xopen.dn xdut.vreg vdd_src vsup#branch
let freq = vector(4)
let swing = vector(4)
let drift = vector(4)
let power = vector(4)
let power_drift = vector(4)
let point = 0

* range 0 and 1, each at vtune_min and vtune_max
foreach range 0 1
  foreach tune 0 1
    alterparam range_pick=$range
    alterparam tune_pick=$tune
    reset
    * read 10 to 14 ns: at tt the frequency there is within 0.2 MHz of the 15 to 20 ns window and 5 MHz of
    * 40 to 45 ns (45 ns hand run)
    tran 1p 14n 0 1p
    let vout = v(outp)-v(outn)
    meas tran period80 trig vout val=0 rise=1 td=10n targ vout val=0 rise=81 td=10n
    meas tran vout_max max vout from=10n to=14n
    meas tran vout_min min vout from=10n to=14n
    let vtap = v(xdut.xopen.dp)-v(xdut.xopen.dn)
    meas tran vtap_max max vtap from=10n to=14n
    meas tran vtap_min min vtap from=10n to=14n
    meas tran vreg_early avg xdut.vreg from=10n to=12n
    meas tran vreg_late avg xdut.vreg from=12n to=14n
    meas tran isup avg vsup#branch from=10n to=14n
    meas tran isup_early avg vsup#branch from=10n to=12n
    meas tran isup_late avg vsup#branch from=12n to=14n
    meas tran vsup_avg avg vdd_src from=10n to=14n
    let freq[point] = 80/period80/1e9
    let swing[point] = 500*(vout_max-vout_min)
    let drift[point] = 1000*abs(vreg_late-vreg_early)
    let f_point = freq[point]
    let s_point = swing[point]
    let d_point = drift[point]
    let power[point] = -1000*isup*vsup_avg
    let power_drift[point] = 1000*abs(isup_late-isup_early)*vsup_avg
    let p_point = power[point]
    let pd_point = power_drift[point]
    let t_point = 500*(vtap_max-vtap_min)
    echo "range $range tune $tune: f_ghz_end = $&f_point, vout_pk_mv_end = $&s_point, vtap_pk_mv_end = $&t_point, vreg_drift_mv = $&d_point, power_mw_end = $&p_point, power_drift_mw = $&pd_point"
    let point = point+1
  end
end

* union, overlap and spans
let bottoms = vector(2)
let bottoms[0] = freq[0]
let bottoms[1] = freq[2]
let tops = vector(2)
let tops[0] = freq[1]
let tops[1] = freq[3]
let fmin = vecmin(bottoms)
let fmax = vecmax(tops)
let overlap = 1000*(freq[1]-freq[2])
let span0 = freq[1]-freq[0]
let span1 = freq[3]-freq[2]
let vout_least = vecmin(swing)

* worst power of the four ends
* The supply current counts as settled when its means over the two halves of a read window agree within
* 0.03 mW at the supply (25 uA). The regulator's tail after enable then leaves the reading within about
* 0.1 mW of its final value (24 ns hand runs at tt).
let power_worst = vecmax(power)
if vecmax(drift) <= 1 & vecmax(power_drift) <= 0.03
  echo "power_max_mw = $&power_worst"
else
  echo "tuning: supply current or VREG not settled in a read window, power void"
  echo "power_max_mw = failed"
end
if vecmax(drift) <= 1
  echo "fmin_ghz = $&fmin"
  echo "fmax_ghz = $&fmax"
  echo "overlap_mhz = $&overlap"
  echo "span0_ghz = $&span0"
  echo "span1_ghz = $&span1"
  echo "vout_min_mv = $&vout_least"
else
  echo "tuning: VREG not settled in a read window, figures void"
  echo "fmin_ghz = failed"
  echo "fmax_ghz = failed"
  echo "overlap_mhz = failed"
  echo "span0_ghz = failed"
  echo "span1_ghz = failed"
  echo "vout_min_mv = failed"
end
rusage totalcputime
.endc
.end
