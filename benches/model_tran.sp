* sousplit model: short oscillating transient for swing, bias and frequency
.include ../spice/sousplit.sp
.include lo_load.sp

.param vtune_set=0.55 range_set=0 vref_set=0.9 kick_amp=20m

vsup vdd_src 0 {vdd}
rsup vdd_src vdd 0.2
vref vref_src 0 {vref_set}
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

* A 20 mA kick, 4 ps wide, puts the tank near its final swing, so that 0.8 ns settles it.
ikick xdut.xopen.dn xdut.xopen.dp pulse(0 {kick_amp} 10p 2p 2p 4p 1)

.option method=trap klu

.control
set num_threads=1
* disable ngspice's transient fallback, so that an unconverged operating point fails the run
optran 1 1 1 0 1n 0
save xdut.xopen.dp xdut.xopen.dn xdut.xopen.xcore.cs xdut.vreg
tran 1p 2n 0 1p
let vtap = v(xdut.xopen.dp)-v(xdut.xopen.dn)
wrdata tran.txt vtap v(xdut.xopen.xcore.cs) v(xdut.vreg)
echo "tran_end_ns = 2"
rusage totalcputime
.endc
.end
