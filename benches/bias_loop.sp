Bias follower loop gain
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/sousplit_bias.spice
.include ../build/sousplit_ldo.spice
.include ../build/sousplit_buffer.spice
.include ../spice/sousplit_load_coil.sp
.param vdd=1.2
.option method=gear reltol=1e-4

* supply and reference
vsupply vdd 0 {vdd}
vreference ref 0 0.9
rreference ref vref 1k

* bias block, its own supply current sensed
vsense_bias vdd vdd_bias 0
xbias vdd_bias vref ib_ota ib_buf 0 nref nfb sousplit_bias

* break the loop at the follower gate, closed for DC through the inductor
lbreak nref nfb 1e6
cinject inject nfb 1
vinject inject 0 dc 0 ac 1

* LDO with VFB on VREG and the core current as its load
vsense_ota ib_ota ib_ota_in 0
xldo vdd vref ib_ota_in vreg vref_f vreg 0 sousplit_ldo
iload vreg 0 5.5m

* buffer with its inputs at the tap level and its tuned load
vsense_buf ib_buf ib_buf_in 0
xbuf vdd vreg ib_buf_in vreg vreg outp outn 0 sousplit_buffer
xload outp outn vdd sousplit_load_coil

.control
set num_threads=1
* disable ngspice's transient fallback, so that an unconverged operating point fails the run
optran 1 1 1 0 1n 0
save nref nfb vreg vsense_bias#branch vsense_ota#branch vsense_buf#branch

* read the bias currents
op
let supply = 1e6*i(vsense_bias)
let ota = 1e6*i(vsense_ota)
let buf = 1e6*i(vsense_buf)
echo "supply_ua = $&supply"
echo "ib_ota_ua = $&ota"
echo "ib_buf_ua = $&buf"

* form the loop gain, sign taken out so that its phase starts near 0
ac dec 50 100 10g
let fmhz = real(frequency)/1e6
let loop = -v(nref)/v(nfb)
let gain = db(loop)
let phase = 180+180/pi*cph(loop)

* read crossover and margin
meas ac ugf_mhz find fmhz when gain=0
meas ac pm_deg find phase when gain=0
meas ac gain_low_db find gain at=100
rusage totalcputime
.endc
.end
