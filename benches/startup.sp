* sousplit start-up from enable
.include harness.sp

* Range 0 at the lowest tuning voltage has the least loop gain at every corner.
.param range_pick=0 tune_pick=0 en_at=1p kick_amp=100u
* KLU speeds these transients up by about a third; the noise bench keeps the default solver
.option method=trap klu

.control
set num_threads=1
* disable ngspice's transient fallback, so that an unconverged operating point fails the run
optran 1 1 1 0 1n 0
save outp outn en xdut.xopen.dp xdut.xopen.dn xdut.xopen.vref_f xdut.vreg vdd_src

* size the kick with EN held low
* Read the peaks from 10 ps on, because the RF models move off their operating point for the first few
* picoseconds, and with a mismatch sample that alone put 1.07 mV across the taps.
alterparam enable_on=0
reset
tran 1p 0.5n 0 1p
let vtap = v(xdut.xopen.dp)-v(xdut.xopen.dn)
meas tran tap_peak max vtap from=10p to=0.5n
meas tran vreg_idle find xdut.vreg at=0.45n
meas tran vref_f_idle find xdut.xopen.vref_f at=0.45n
set vreg_idle = $&vreg_idle
set vref_f_idle = $&vref_f_idle
let kick_new = 100u*1m/tap_peak
alterparam kick_amp=$&kick_new
reset
tran 1p 0.5n 0 1p
let vtap = v(xdut.xopen.dp)-v(xdut.xopen.dn)
meas tran kick_peak max vtap from=10p to=0.5n
let kick_mv = 1000*kick_peak
set kick_mv = $&kick_mv
echo "kick_mv = $kick_mv"

* start the core from the settled point
alterparam enable_on=1
reset
* The final amplitude is read at 6 to 7 ns. It still sags by about 1% to 10 ns (vco deck at tt), so the
* 90% point is read against a slightly larger amplitude and comes a little later than at 10 ns.
tran 1p 7n 0 1p
let vout = v(outp)-v(outn)
meas tran vout_max max vout from=6n to=7n
meas tran vout_min min vout from=6n to=7n
let target = 0.45*(vout_max-vout_min)
* Preset t90 so that a target the output never reaches leaves it before EN, which voids the figure below.
let t90 = 0
meas tran t90 when vout=target rise=1
meas tran vref_f_start find xdut.xopen.vref_f at=0
meas tran vreg_start find xdut.vreg at=0
let ref_err_mv = 1000*(vref_f_start-$vref_f_idle)
let vreg_err_mv = 1000*(vreg_start-$vreg_idle)
echo "vref_f_settle_mv = $&ref_err_mv"
echo "vreg_settle_mv = $&vreg_err_mv"

* time runs from EN's 50% point
meas tran vsup_start find vdd_src at=0
let en_half = vsup_start/2
meas tran t_en50 when en=en_half rise=1
let t_start = 1e9*(t90-t_en50)
let out_pk = 500*(vout_max-vout_min)
echo "out_pk_mv = $&out_pk"

* judge the start
* A circuit that never starts has a target near zero that the kick alone crosses, at about 0 ns. So the
* figure stands only with at least 250 mV peak at the output at the end and a crossing after EN.
let settled = abs(ref_err_mv) <= 1 & abs(vreg_err_mv) <= 1 & abs($kick_mv - 1) <= 0.05
let started = out_pk >= 250 & t90 > t_en50
if settled & started
  echo "startup_ns = $&t_start"
else
  if settled
    echo "startup: output under 250 mV peak at the end or no rise after EN, so the circuit did not start"
  else
    echo "startup: reference, regulator or kick not as required, figure void"
  end
  echo "startup_ns = failed"
end
rusage totalcputime
.endc
.end
