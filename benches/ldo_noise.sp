* sousplit VREG noise and supply rejection
.include ../spice/sousplit.sp
.include lo_load.sp
.include ../build/sousplit_core.spice
.include ../build/sousplit_ldo.spice
.include ../build/sousplit_buffer.spice
.include ../build/sousplit_bias.spice
.param vdd=1.2 vtune_min=0.1 vtune_max=1.0
.option method=gear reltol=1e-4

* whole circuit enabled, range 0, mid-tune
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 0.2
vref vref_src 0 0.9 ac 1
rref vref_src vref 1k
vtune vtune_src 0 {(vtune_min+vtune_max)/2}
rtune vtune_src vtune 1k
vrange range_src 0 0
rrange range_src range 1k
ven en_src 0 {vdd}
ren en_src en 100
xdut vdd 0 vref vtune range en outp outn sousplit
xloadp outp lo_load
xloadn outn lo_load

* half-sum of the buffer's input gates, for their common noise
egate_p gate_half 0 xdut.xopen.xbuf.gp 0 0.5
egate_n gate_common gate_half xdut.xopen.xbuf.gn 0 0.5

.control
set num_threads=1
* KLU stays off here, because it breaks .noise
op
let vreg_op = v(xdut.vreg)
echo "vreg_op_v = $&vreg_op"

* noise at VREG, referred back to VREF for the reference's own share
noise v(xdut.vreg) vref dec 10 100k 10meg
setplot noise1

* read 100 kHz, 1 MHz and 10 MHz by index, since meas does not read a noise plot
let out_100k = onoise_spectrum[0]
let out_1m = onoise_spectrum[10]
let in_1m = inoise_spectrum[10]
let out_10m = onoise_spectrum[20]
let f_read = real(frequency[10])

* VREF is taken as 50 nV/sqrt(Hz) white
if abs(f_read/1e6-1) < 1e-3
  let gain_ref = out_1m/in_1m
  let total = sqrt(out_1m^2+(50e-9*gain_ref)^2)
  let own_nv = 1e9*out_1m
  let total_nv = 1e9*total
  let at_100k_nv = 1e9*out_100k
  let at_10m_nv = 1e9*out_10m
  echo "ldo_own_noise_nv = $&own_nv"
  echo "vreg_noise_nv = $&total_nv"
  echo "vreg_noise_100k_nv = $&at_100k_nv"
  echo "vreg_noise_10m_nv = $&at_10m_nv"
else
  echo "ldo_noise: 1 MHz is not point 10 of the noise run, figure void"
  echo "vreg_noise_nv = failed"
end

* common noise of the buffer's input gates
* Each noise run leaves a spectrum plot and an integrated plot, so this spectrum is noise3.
noise v(gate_common) vref dec 10 100k 10meg
setplot noise3
let gate_1m = onoise_spectrum[10]
let f_gate = real(frequency[10])
if abs(f_gate/1e6-1) < 1e-3
  let gate_nv = 1e9*gate_1m
  echo "buffer_gate_noise_nv = $&gate_nv"
else
  echo "ldo_noise: 1 MHz is not point 10 of the gate noise run, figure void"
  echo "buffer_gate_noise_nv = failed"
end

* supply rejection from the supply pin to VREG
alter vref acmag=0
alter vsup acmag=1
ac dec 10 100k 10meg
let rejection = -db(v(xdut.vreg)/v(vdd))
meas ac psrr_db find rejection at=1e6
rusage totalcputime
.endc
.end
