* sousplit supply pushing
.include harness.sp

.param kick_amp=200u tune_pick=2
* KLU speeds these transients up by about a third; the noise bench keeps the default solver
.option method=trap klu

.control
set num_threads=1
* disable ngspice's transient fallback, so that an unconverged operating point fails the run
optran 1 1 1 0 1n 0
save outp outn xdut.vreg xdut.xopen.dp xdut.xopen.dn xdut.xopen.gp xdut.xopen.gn xdut.xopen.xcore.cs xdut.xopen.xbuf.xp xdut.xopen.xbuf.xn xdut.xopen.xbuf.gp xdut.xopen.xbuf.gn
let freq = vector(4)
let drift = vector(4)
let out_peaks = vector(4)
let cascode_vds = vector(4)
let cascode_vgd = vector(4)
let cascode_vgs = vector(4)
let input_vds = vector(4)
let input_vgd = vector(4)
let input_vgs = vector(4)
let pair_vds = vector(4)
let pair_vgd = vector(4)
let pair_vgs = vector(4)
let pair_vgb = vector(4)
let point = 0

* each range at vdd_min and then vdd_max, mid-tune
foreach range 0 1
  foreach supply 1 2
    alterparam range_pick=$range
    alterparam supply_pick=$supply
    reset
    * read 10 to 14 ns: at tt the frequency there is within 0.2 MHz of the 15 to 20 ns window and 5 MHz of
    * 40 to 45 ns, where the buffer's gate bias and VREG end their slow tail (45 ns hand run)
    tran 1p 14n 0 1p
    let vout = v(outp)-v(outn)
    meas tran period80 trig vout val=0 rise=1 td=10n targ vout val=0 rise=81 td=10n
    meas tran vreg_early avg xdut.vreg from=10n to=12n
    meas tran vreg_late avg xdut.vreg from=12n to=14n
    meas tran outp_max max v(outp) from=10n to=14n
    meas tran outn_max max v(outn) from=10n to=14n
    let freq[point] = 80/period80/1e6
    let drift[point] = 1000*abs(vreg_late-vreg_early)
    * keep the higher of the two outputs
    let out_peaks[point] = (outp_max+outn_max+abs(outp_max-outn_max))/2

    * take device peaks on both sides as node differences
    let side_p = abs(v(outp)-v(xdut.xopen.xbuf.xp))
    let side_n = abs(v(outn)-v(xdut.xopen.xbuf.xn))
    let both = (side_p+side_n+abs(side_p-side_n))/2
    meas tran peak max both from=10n to=14n
    let cascode_vds[point] = peak
    let side_p = abs(v(xdut.vreg)-v(outp))
    let side_n = abs(v(xdut.vreg)-v(outn))
    let both = (side_p+side_n+abs(side_p-side_n))/2
    meas tran peak max both from=10n to=14n
    let cascode_vgd[point] = peak
    let side_p = abs(v(xdut.vreg)-v(xdut.xopen.xbuf.xp))
    let side_n = abs(v(xdut.vreg)-v(xdut.xopen.xbuf.xn))
    let both = (side_p+side_n+abs(side_p-side_n))/2
    meas tran peak max both from=10n to=14n
    let cascode_vgs[point] = peak
    let side_p = abs(v(xdut.xopen.xbuf.xp))
    let side_n = abs(v(xdut.xopen.xbuf.xn))
    let both = (side_p+side_n+abs(side_p-side_n))/2
    meas tran peak max both from=10n to=14n
    let input_vds[point] = peak
    let side_p = abs(v(xdut.xopen.xbuf.gp)-v(xdut.xopen.xbuf.xp))
    let side_n = abs(v(xdut.xopen.xbuf.gn)-v(xdut.xopen.xbuf.xn))
    let both = (side_p+side_n+abs(side_p-side_n))/2
    meas tran peak max both from=10n to=14n
    let input_vgd[point] = peak
    let side_p = abs(v(xdut.xopen.xbuf.gp))
    let side_n = abs(v(xdut.xopen.xbuf.gn))
    let both = (side_p+side_n+abs(side_p-side_n))/2
    meas tran peak max both from=10n to=14n
    let input_vgs[point] = peak
    let side_p = abs(v(xdut.xopen.dp)-v(xdut.xopen.xcore.cs))
    let side_n = abs(v(xdut.xopen.dn)-v(xdut.xopen.xcore.cs))
    let both = (side_p+side_n+abs(side_p-side_n))/2
    meas tran peak max both from=10n to=14n
    let pair_vds[point] = peak
    let side_p = abs(v(xdut.xopen.gn)-v(xdut.xopen.dp))
    let side_n = abs(v(xdut.xopen.gp)-v(xdut.xopen.dn))
    let both = (side_p+side_n+abs(side_p-side_n))/2
    meas tran peak max both from=10n to=14n
    let pair_vgd[point] = peak
    let side_p = abs(v(xdut.xopen.gn)-v(xdut.xopen.xcore.cs))
    let side_n = abs(v(xdut.xopen.gp)-v(xdut.xopen.xcore.cs))
    let both = (side_p+side_n+abs(side_p-side_n))/2
    meas tran peak max both from=10n to=14n
    let pair_vgs[point] = peak
    let side_p = abs(v(xdut.xopen.gn))
    let side_n = abs(v(xdut.xopen.gp))
    let both = (side_p+side_n+abs(side_p-side_n))/2
    meas tran peak max both from=10n to=14n
    let pair_vgb[point] = peak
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

* print device peaks over all four runs
let figure = vecmax(cascode_vds)
echo "buffer_cascode_vds_v = $&figure"
let figure = vecmax(cascode_vgd)
echo "buffer_cascode_vgd_v = $&figure"
let figure = vecmax(cascode_vgs)
echo "buffer_cascode_vgs_v = $&figure"
let figure = vecmax(input_vds)
echo "buffer_input_vds_v = $&figure"
let figure = vecmax(input_vgd)
echo "buffer_input_vgd_v = $&figure"
let figure = vecmax(input_vgs)
echo "buffer_input_vgs_v = $&figure"
let figure = vecmax(pair_vds)
echo "core_pair_vds_v = $&figure"
let figure = vecmax(pair_vgd)
echo "core_pair_vgd_v = $&figure"
let figure = vecmax(pair_vgs)
echo "core_pair_vgs_v = $&figure"
let figure = vecmax(pair_vgb)
echo "core_pair_vgb_v = $&figure"
if vecmax(drift) <= 1
  echo "df_mhz = $&push"
else
  echo "pushing: VREG not settled in a read window, figure void"
  echo "df_mhz = failed"
end
rusage totalcputime
.endc
.end
