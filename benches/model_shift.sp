* sousplit model: level and noise of the tap groups' shifted tuning node VTS at one VTUNE
.include ../spice/sousplit.sp
.include lo_load.sp

.param vtune_set=0.55 range_set=0

* whole circuit enabled at its quiescent point, as in model_noise
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 0.2
vref vref_src 0 0.9 ac 1
rref vref_src vref 1k
vtune vtune_src 0 {vtune_set}
rtune vtune_src vtune 1k noisy=0
vrange range_src 0 {range_set}
rrange range_src range 1k
ven en_src 0 {vdd}
ren en_src en 100
xdut vdd 0 vref vtune range en outp outn sousplit
xloadp outp lo_load
xloadn outn lo_load

.control
set num_threads=1
* KLU stays off, because ngspice refuses .noise with it
op
let vts_op = v(xdut.xopen.xcore.vts)
echo "vts_op_v = $&vts_op"
* the follower, its load and everything else that reaches VTS; VTUNE itself is taken as noiseless, so
* its source resistor is left without noise
noise v(xdut.xopen.xcore.vts) vref dec 10 100k 10meg
setplot noise1
wrdata noise_vts.txt onoise_spectrum
echo "shift_runs = 1"
.endc
.end
