* sousplit supply step
.include harness.sp

.param kick_amp=200u tune_pick=2 range_pick=0 supply_pick=1
.param step_at=25n step_size={vdd_max-vdd_min}
* KLU speeds these transients up by about a third; the noise bench keeps the default solver
.option method=trap klu

.control
set num_threads=1
* disable ngspice's transient fallback, so that an unconverged operating point fails the run
optran 1 1 1 0 1n 0
save vdd_src outp outn xdut.vreg xdut.xopen.dp xdut.xopen.dn xdut.xopen.gp xdut.xopen.gn xdut.xopen.xcore.cs
+ xdut.xopen.xbuf.xp xdut.xopen.xbuf.xn xdut.xopen.xbuf.gp xdut.xopen.xbuf.gn

* edge lengths of the two runs and what they leave
let edges = vector(2)
let edges[0] = 1e-9
let edges[1] = 100e-9
let excursion = vector(2)
let swing_least = vector(2)
let drift = vector(2)
let peaks = 0*vector(6)
let run = 0

foreach edge 1n 100n
  alterparam step_edge=$edge
  reset
  let edge_s = edges[run]
  let t_step = 25e-9
  let t_end = t_step+edge_s+30e-9
  tran 1p $&t_end 0 1p

  * settled level before the edge
  meas tran vreg_early avg xdut.vreg from=15n to=20n
  meas tran vreg_before avg xdut.vreg from=20n to=25n
  let drift[run] = 1000*abs(vreg_before-vreg_early)

  * largest VREG excursion from the edge on
  meas tran vreg_high max xdut.vreg from=25n to=$&t_end
  meas tran vreg_low min xdut.vreg from=25n to=$&t_end
  let rise = vreg_high-vreg_before
  let fall = vreg_before-vreg_low
  let excursion[run] = 1000*(rise+fall+abs(rise-fall))/2

  * least peak differential output over 1 ns windows from 2 ns before the edge
  let vout = v(outp)-v(outn)
  let least = 10
  let t_window = 23e-9
  while t_window lt t_end-1e-9
    let t_next = t_window+1e-9
    meas tran window_max max vout from=$&t_window to=$&t_next
    meas tran window_min min vout from=$&t_window to=$&t_next
    let window_swing = (window_max-window_min)/2
    if window_swing lt least
      let least = window_swing
    end
    let t_window = t_next
  end
  let swing_least[run] = 1000*least

  * device peaks over the whole run
  let cascode_vds = vecmax(abs(v(outp)-v(xdut.xopen.xbuf.xp)))
  let cascode_vds_n = vecmax(abs(v(outn)-v(xdut.xopen.xbuf.xn)))
  let cascode_vgd = vecmax(abs(v(xdut.vreg)-v(outp)))
  let cascode_vgd_n = vecmax(abs(v(xdut.vreg)-v(outn)))
  let input_vds = vecmax(abs(v(xdut.xopen.xbuf.xp)))
  let input_vds_n = vecmax(abs(v(xdut.xopen.xbuf.xn)))
  let input_vgd = vecmax(abs(v(xdut.xopen.xbuf.gp)-v(xdut.xopen.xbuf.xp)))
  let input_vgd_n = vecmax(abs(v(xdut.xopen.xbuf.gn)-v(xdut.xopen.xbuf.xn)))
  let pair_vds = vecmax(abs(v(xdut.xopen.dp)-v(xdut.xopen.xcore.cs)))
  let pair_vds_n = vecmax(abs(v(xdut.xopen.dn)-v(xdut.xopen.xcore.cs)))
  let pair_vgd = vecmax(abs(v(xdut.xopen.gn)-v(xdut.xopen.dp)))
  let pair_vgd_n = vecmax(abs(v(xdut.xopen.gp)-v(xdut.xopen.dn)))
  let run_peaks = vector(6)
  let run_peaks[0] = (cascode_vds+cascode_vds_n+abs(cascode_vds-cascode_vds_n))/2
  let run_peaks[1] = (cascode_vgd+cascode_vgd_n+abs(cascode_vgd-cascode_vgd_n))/2
  let run_peaks[2] = (input_vds+input_vds_n+abs(input_vds-input_vds_n))/2
  let run_peaks[3] = (input_vgd+input_vgd_n+abs(input_vgd-input_vgd_n))/2
  let run_peaks[4] = (pair_vds+pair_vds_n+abs(pair_vds-pair_vds_n))/2
  let run_peaks[5] = (pair_vgd+pair_vgd_n+abs(pair_vgd-pair_vgd_n))/2
  let peaks = (peaks+run_peaks+abs(peaks-run_peaks))/2

  let e_run = excursion[run]
  let s_run = swing_least[run]
  let d_run = drift[run]
  echo "edge $edge: vreg_excursion_mv = $&e_run, swing_least_mv = $&s_run, vreg_drift_mv = $&d_run"
  let run = run+1
end

* figures, void unless VREG had settled before each edge
let o_step = swing_least[0] gt 100
let o_ramp = swing_least[1] gt 100
echo "oscillates_step = $&o_step"
echo "oscillates_ramp = $&o_ramp"
if vecmax(drift) le 1
  let e_step = excursion[0]
  let e_ramp = excursion[1]
  let s_step = swing_least[0]
  let s_ramp = swing_least[1]
  echo "vreg_step_mv = $&e_step"
  echo "vreg_ramp_mv = $&e_ramp"
  echo "swing_step_mv = $&s_step"
  echo "swing_ramp_mv = $&s_ramp"
else
  echo "supply_step: VREG not settled before an edge, figures void"
  echo "vreg_step_mv = failed"
  echo "vreg_ramp_mv = failed"
  echo "swing_step_mv = failed"
  echo "swing_ramp_mv = failed"
end
let p0 = peaks[0]
let p1 = peaks[1]
let p2 = peaks[2]
let p3 = peaks[3]
let p4 = peaks[4]
let p5 = peaks[5]
echo "cascode_vds_pk_v = $&p0"
echo "cascode_vgd_pk_v = $&p1"
echo "input_vds_pk_v = $&p2"
echo "input_vgd_pk_v = $&p3"
echo "pair_vds_pk_v = $&p4"
echo "pair_vgd_pk_v = $&p5"
rusage totalcputime
.endc
.end
