* sousplit steady-state oscillation
.include harness.sp

.param kick_amp=200u
* KLU speeds these transients up by about a third; the noise bench keeps the default solver
.option method=trap klu

.control
set num_threads=1
* disable ngspice's transient fallback, so that an unconverged operating point fails the run
optran 1 1 1 0 1n 0
save vdd_src outp outn xdut.xopen.vref_f xdut.vreg xdut.xopen.gp xdut.xopen.gn vsup#branch
tran 1p 30n 0 1p

* read the last 5 ns; the supply current settles within 0.1% by 20 ns, as the buffer's gate bias and VREG
* finish their slow tail after start-up (45 ns hand run at tt)
let vout = v(outp)-v(outn)
meas tran vout_max max vout from=25n to=30n
meas tran vout_min min vout from=25n to=30n
meas tran vreg_avg avg xdut.vreg from=25n to=30n
meas tran vreg_early avg xdut.vreg from=25n to=27.5n
meas tran vreg_late avg xdut.vreg from=27.5n to=30n
meas tran vref_f_avg avg xdut.xopen.vref_f from=25n to=30n
meas tran isup avg vsup#branch from=25n to=30n
meas tran isup_early avg vsup#branch from=25n to=27.5n
meas tran isup_late avg vsup#branch from=27.5n to=30n
meas tran vsup_avg avg vdd_src from=25n to=30n
meas tran gp_max max xdut.xopen.gp from=25n to=30n
meas tran gn_max max xdut.xopen.gn from=25n to=30n
meas tran period20 trig vout val=0 rise=1 td=25n targ vout val=0 rise=21 td=25n
meas tran vref_f_start find xdut.xopen.vref_f at=0

* judge the run itself before the figures
let drift_mv = 1000*(vreg_late-vreg_early)
let ref_err_mv = 1000*(vref_f_start-vref_f_avg)
let settled = abs(drift_mv) <= 1 & abs(ref_err_mv) <= 1
* the supply current's test is the tuning bench's, 0.03 mW between the window's halves
let power_drift = 1000*abs(isup_late-isup_early)*vsup_avg
echo "vreg_drift_mv = $&drift_mv"
echo "vref_f_settle_mv = $&ref_err_mv"
echo "power_drift_mw = $&power_drift"
if settled
  let vout_pk = 500*(vout_max-vout_min)
  let power = -1000*isup*vsup_avg
  let f_osc = 20/period20/1e9
  let gate_ends = vector(2)
  let gate_ends[0] = gp_max
  let gate_ends[1] = gn_max
  let gate_pk = vecmax(gate_ends)
  echo "vout_pk_mv = $&vout_pk"
  echo "vreg_v = $&vreg_avg"
  if power_drift <= 0.03
    echo "power_mw = $&power"
  else
    echo "vco: supply current not settled in the read window, power void"
    echo "power_mw = failed"
  end
  echo "f_ghz = $&f_osc"
  echo "vref_f_v = $&vref_f_avg"
  echo "gate_pk_v = $&gate_pk"
else
  echo "vco: VREG or VREF_F not settled, figures void"
  echo "vout_pk_mv = failed"
  echo "vreg_v = failed"
  echo "power_mw = failed"
end
rusage totalcputime
.endc
.end
