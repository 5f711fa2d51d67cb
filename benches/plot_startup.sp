* sousplit start-up waveform
.include harness.sp

.param supply_pick=1 range_pick=0 tune_pick=0 en_at=1p kick_amp=140u
.option method=trap klu

.control
set num_threads=1
* disable ngspice's transient fallback, so that an unconverged operating point fails the run
optran 1 1 1 0 1n 0
save outp outn xdut.vreg
tran 1p 6n 0 1p
let vout = v(outp)-v(outn)
wrdata startup.txt vout xdut.vreg
meas tran vout_max max vout from=5n to=6n
echo "vout_end_mv = $&vout_max"
.endc
.end
