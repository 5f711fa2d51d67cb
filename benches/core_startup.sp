* sousplit core start-up on its tank coil
.include ../spice/sousplit_coil.sp
.include ../spice/sousplit_load_coil.sp
.include lo_load.sp
.include ../build/sousplit_core.spice
.include ../build/sousplit_buffer.spice

.param vdd=1.08 vtune_min=0.1 vtune_max=1.0 vdd_min=1.08 vdd_max=1.32
.param enable_on=1 en_at=1p en_edge=30p kick_amp=100u
* KLU speeds these transients up by about a third; the noise bench keeps the default solver
.option method=trap klu

* regulated core supply from a settled bench source, with the regulator's decoupling
vreg_src vreg_src 0 0.9
rreg vreg_src vreg 0.5
creg vreg 0 1n

* buffer supply and its bias current
vsup vdd 0 {vdd}
ibias vdd ib_buf 45u

* controls through their source impedance, range 0 at the lowest tuning voltage
vtune vtune_src 0 {vtune_min}
rtune vtune_src vtune 1k
vrange range_src 0 0
rrange range_src range 1k
ven en_src 0 pwl(0 0 {en_at} 0 {en_at+en_edge} {enable_on*vdd})
ren en_src en 100

* core on its coil, loaded by the LO buffer and the mixer port
xcore vreg 0 dp dn gp gn en range vtune sousplit_core
xtank gp dp vreg dn gn sousplit_coil
xbuf vdd vreg ib_buf dp dn outp outn 0 sousplit_buffer
xload outp outn vdd sousplit_load_coil
xloadp outp lo_load
xloadn outn lo_load

* differential kick into the drain taps at EN's 50% point
ikick dn dp pulse(0 {kick_amp} {en_at+en_edge/2} 2p 2p 4p 1)

.control
set num_threads=1
* disable ngspice's transient fallback, so that an unconverged operating point fails the run
optran 1 1 1 0 1n 0
save dp dn en vreg vreg_src#branch

* size the kick with EN held low
* Read the peaks from 10 ps on, because the RF models move off their operating point for the first few
* picoseconds, and with a mismatch sample that alone put 1.07 mV across the taps.
alterparam enable_on=0
reset
tran 1p 0.5n 0 1p
let vtap = v(dp)-v(dn)
meas tran tap_peak max vtap from=10p to=0.5n
let kick_new = 100u*1m/tap_peak
alterparam kick_amp=$&kick_new
reset
tran 1p 0.5n 0 1p
let vtap = v(dp)-v(dn)
meas tran kick_peak max vtap from=10p to=0.5n
* the core's current from VREG with EN low, which the replica carries
meas tran i_idle avg vreg_src#branch from=0.3n to=0.5n
set i_idle = $&i_idle
let kick_mv = 1000*kick_peak
set kick_mv = $&kick_mv
echo "kick_mv = $kick_mv"

* start the core and read the drain taps' envelope
alterparam enable_on=1
reset
tran 1p 10n 0 1p
let vtap = v(dp)-v(dn)
meas tran vtap_max max vtap from=9n to=10n
meas tran vtap_min min vtap from=9n to=10n
let target = 0.45*(vtap_max-vtap_min)
* Preset t90 so that a target the taps never reach leaves it before EN, which voids the figure below.
let t90 = 0
meas tran t90 when vtap=target rise=1
meas tran vdd_start find v(en) at=10n
let en_half = vdd_start/2
meas tran t_en50 when v(en)=en_half rise=1
let t_start = 1e9*(t90-t_en50)
let tap_pk = 500*(vtap_max-vtap_min)
echo "tap_pk_mv = $&tap_pk"

* the oscillating core's current from VREG over the last nanosecond, in two halves to see that it is steady
meas tran i_osc avg vreg_src#branch from=9n to=10n
meas tran i_osc_early avg vreg_src#branch from=9n to=9.5n
meas tran i_osc_late avg vreg_src#branch from=9.5n to=10n
meas tran vtap_early_max max vtap from=9n to=9.5n
meas tran vtap_early_min min vtap from=9n to=9.5n
meas tran vtap_late_max max vtap from=9.5n to=10n
meas tran vtap_late_min min vtap from=9.5n to=10n
let i_drift_ma = 1000*(i_osc_early-i_osc_late)
let tap_step_pct = 100*((vtap_late_max-vtap_late_min)/(vtap_early_max-vtap_early_min)-1)
* the source's branch current flows into its positive terminal, so the core's draw is its negative
let idle_ma = -1000*$i_idle
let osc_ma = -1000*i_osc
let step_ma = osc_ma-idle_ma
echo "idle_current_ma = $&idle_ma"
echo "osc_current_ma = $&osc_ma"
echo "osc_current_drift_ma = $&i_drift_ma"
echo "tap_step_pct = $&tap_step_pct"

* judge the start
* A core that never starts has a target near zero that the kick alone crosses, at about 0 ns. So the
* figure stands only with at least 100 mV peak across the taps at the end and a crossing after EN.
let kicked = abs($kick_mv - 1) <= 0.05
let started = tap_pk >= 100 & t90 > t_en50
if kicked & started
  echo "startup_ns = $&t_start"
else
  if kicked
    echo "core_startup: taps under 100 mV peak at the end or no rise after EN, so the core did not start"
  else
    echo "core_startup: kick not sized to 1 mV, figure void"
  end
  echo "startup_ns = failed"
end

* The load step that the regulator takes at enable: the oscillating core's current less the replica's, as
* the architecture budgets it. It stands only for a core that started and oscillates steadily: amplitude
* within 1% and current within 0.02 mA between the halves of the last nanosecond.
let steady = abs(tap_step_pct) <= 1 & abs(i_drift_ma) <= 0.02
if kicked & started & steady
  echo "enable_step_ma = $&step_ma"
else
  echo "core_startup: the core is not oscillating steadily over the last nanosecond, so the load step is void"
  echo "enable_step_ma = failed"
end
rusage totalcputime
.endc
.end
