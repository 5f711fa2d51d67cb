* sousplit model: noise at the supply and bias nodes
.include ../spice/sousplit.sp
.include lo_load.sp

.param vtune_set=0.55 range_set=0

* whole circuit enabled at its quiescent point
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 0.2
vref vref_src 0 0.9 ac 1
rref vref_src vref 1k
vtune vtune_src 0 {vtune_set}
rtune vtune_src vtune 1k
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

* bias levels
op
let vreg_op = v(xdut.vreg)
let t1_op = v(xdut.xopen.xcore.t1)
let t2_op = v(xdut.xopen.xcore.t2)
let cs_op = v(xdut.xopen.xcore.cs)
echo "vreg_op_v = $&vreg_op"
echo "t1_op_v = $&t1_op"
echo "t2_op_v = $&t2_op"
echo "cs_op_v = $&cs_op"

* one noise run for each node, each leaving its spectrum in the next odd plot
noise v(xdut.vreg) vref dec 10 100k 10meg
setplot noise1
wrdata noise_vreg.txt onoise_spectrum inoise_spectrum
noise v(xdut.xopen.vref_f) vref dec 10 100k 10meg
setplot noise3
wrdata noise_vref_f.txt onoise_spectrum inoise_spectrum
noise v(xdut.xopen.xcore.t1) vref dec 10 100k 10meg
setplot noise5
wrdata noise_t1.txt onoise_spectrum
noise v(xdut.xopen.xcore.t2) vref dec 10 100k 10meg
setplot noise7
wrdata noise_t2.txt onoise_spectrum
noise v(xdut.xopen.xcore.vb1) vref dec 10 100k 10meg
setplot noise9
wrdata noise_vb1.txt onoise_spectrum
noise v(xdut.xopen.xcore.vb2) vref dec 10 100k 10meg
setplot noise11
wrdata noise_vb2.txt onoise_spectrum
noise v(xdut.xopen.xcore.vgp1) vref dec 10 100k 10meg
setplot noise13
wrdata noise_vgp1.txt onoise_spectrum
noise v(xdut.xopen.xcore.vgn1) vref dec 10 100k 10meg
setplot noise15
wrdata noise_vgn1.txt onoise_spectrum
noise v(xdut.xopen.xcore.vgp2) vref dec 10 100k 10meg
setplot noise17
wrdata noise_vgp2.txt onoise_spectrum
noise v(xdut.xopen.xcore.vgn2) vref dec 10 100k 10meg
setplot noise19
wrdata noise_vgn2.txt onoise_spectrum
echo "noise_runs = 10"
.endc
.end
