* sousplit supply pushing
.include harness.sp

.param kick_amp=200u tune_pick=2
.option method=gear reltol=1e-4

.control
set num_threads=1
* disable ngspice's transient fallback, so that an unconverged operating point fails the run
optran 1 1 1 0 1n 0
save outp outn xdut.vreg
let freq = vector(4)
let drift = vector(4)
let out_peaks = vector(4)
let point = 0

* each range at vdd_min and then vdd_max, mid-tune
foreach range 0 1
  foreach supply 1 2
    alterparam range_pick=$range
    alterparam supply_pick=$supply
    reset
    tran 0.5p 25n 0 0.5p
    let vout = v(outp)-v(outn)
    meas tran period100 trig vout val=0 rise=1 td=20n targ vout val=0 rise=101 td=20n
    meas tran vreg_early avg xdut.vreg from=20n to=22.5n
    meas tran vreg_late avg xdut.vreg from=22.5n to=25n
    meas tran outp_max max v(outp) from=20n to=25n
    meas tran outn_max max v(outn) from=20n to=25n
    let freq[point] = 100/period100/1e6
    let drift[point] = 1000*abs(vreg_late-vreg_early)
    * keep the higher of the two outputs
    let out_peaks[point] = (outp_max+outn_max+abs(outp_max-outn_max))/2
    let f_point = freq[point]
    let d_point = drift[point]
    echo "range $range supply $supply: f_mhz = $&f_point, vreg_drift_mv = $&d_point"
    let point = point+1
  end
end

* worst range
let pushes = vector(2)
let pushes[0] = abs(freq[1]-freq[0])
let pushes[1] = abs(freq[3]-freq[2])
let push0 = pushes[0]
let push1 = pushes[1]
let push = vecmax(pushes)
echo "df0_mhz = $&push0"
echo "df1_mhz = $&push1"
let out_peak = vecmax(out_peaks)
echo "output_peak_v = $&out_peak"
if vecmax(drift) <= 1
  echo "df_mhz = $&push"
else
  echo "pushing: VREG not settled in a read window, figure void"
  echo "df_mhz = failed"
end
rusage totalcputime
.endc
.end
