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
set kick_new = $&kick_new
alterparam kick_amp=$kick_new
reset
tran 1p 0.5n 0 1p
let vtap = v(xdut.xopen.dp)-v(xdut.xopen.dn)
meas tran kick_peak max vtap from=10p to=0.5n
let kick_mv = 1000*kick_peak
set kick_mv = $&kick_mv
echo "kick_mv = $kick_mv"

* the final amplitude, from a run that starts enabled with the regulator settled at that operating point
* A kick of about 150 mV across the taps brings the oscillation near its amplitude at once, so the last
* nanosecond of 2 ns reads it; the test below voids a reading that still moves.
let kick_ref = 150*$kick_new
alterparam kick_amp=$&kick_ref
alterparam en_from=1
alterparam enable_on=1
reset
tran 1p 2n 0 1p
let vout = v(outp)-v(outn)
meas tran vreg_enabled find xdut.vreg at=0
meas tran ref_max max vout from=1n to=2n
meas tran ref_min min vout from=1n to=2n
meas tran ref_early_max max vout from=1n to=1.5n
meas tran ref_early_min min vout from=1n to=1.5n
meas tran ref_late_max max vout from=1.5n to=2n
meas tran ref_late_min min vout from=1.5n to=2n
let ref_pk = 500*(ref_max-ref_min)
let ref_step_pct = 100*((ref_late_max-ref_late_min)/(ref_early_max-ref_early_min)-1)
echo "final_pk_mv = $&ref_pk"
echo "final_step_pct = $&ref_step_pct"
echo "vreg_enabled_v = $&vreg_enabled"
set ref_pk = $&ref_pk
set ref_step_pct = $&ref_step_pct
set vreg_enabled = $&vreg_enabled

* start the core from the settled point with EN low
alterparam kick_amp=$kick_new
alterparam en_from=0
reset
tran 1p 6n 0 1p
let vout = v(outp)-v(outn)
meas tran vref_f_start find xdut.xopen.vref_f at=0
meas tran vreg_start find xdut.vreg at=0
meas tran vreg_end avg xdut.vreg from=5.5n to=6n
let ref_err_mv = 1000*(vref_f_start-$vref_f_idle)
let vreg_err_mv = 1000*(vreg_start-$vreg_idle)
let vreg_sag_mv = 1000*($vreg_enabled - vreg_end)
echo "vref_f_settle_mv = $&ref_err_mv"
echo "vreg_settle_mv = $&vreg_err_mv"
echo "vreg_sag_mv = $&vreg_sag_mv"

* time runs from EN's 50% point
meas tran vsup_start find vdd_src at=0
let en_half = vsup_start/2
meas tran t_en50 when en=en_half rise=1

* The 90% point is where the output's envelope last stands below 90% of the final amplitude: the end of
* the last window of 45 ps, a little more than one period of the lowest frequency, whose half peak to peak
* is under it. A start that sags below 90% again as the regulator droops therefore counts from its
* recovery, and one that has not recovered by the run's end does not count.
let target = 0.9*$ref_pk / 1000
let window = 45p
let t_end = 6n
let t_low = t_en50
let t_from = t_en50
let t_to = t_from+window
while t_to <= t_end
  meas tran win_max max vout from=$&t_from to=$&t_to
  meas tran win_min min vout from=$&t_from to=$&t_to
  if (win_max-win_min)/2 < target
    let t_low = t_to
  end
  let t_from = t_to
  let t_to = t_from+window
end
meas tran out_max max vout from=5.5n to=6n
meas tran out_min min vout from=5.5n to=6n
let out_pk = 500*(out_max-out_min)
let out_pct = 100*out_pk / $ref_pk
let t_start = 1e9*(t_low-t_en50)
echo "out_pk_mv = $&out_pk"
echo "out_final_pct = $&out_pct"

* judge the start
* The figure stands only with a final amplitude of at least 250 mV peak that is steady within 2% over its
* read window, and with an envelope that rose above 90% of it after EN and stayed there for the last 0.5 ns
* of the run, so a start later than 5.5 ns prints failed.
let settled = abs(ref_err_mv) <= 1 & abs(vreg_err_mv) <= 1 & abs($kick_mv - 1) <= 0.05
let final_ok = $ref_pk >= 250 & abs($ref_step_pct) <= 2
let started = t_low > t_en50 & t_low <= t_end-0.5n
if settled & final_ok & started
  echo "startup_ns = $&t_start"
else
  if settled
    if final_ok
      echo "startup: the output was not above 90% of its final amplitude for the run's last 0.5 ns"
    else
      echo "startup: no steady final amplitude of at least 250 mV peak from the enabled run"
    end
  else
    echo "startup: reference, regulator or kick not as required, figure void"
  end
  echo "startup_ns = failed"
end
rusage totalcputime
.endc
.end
