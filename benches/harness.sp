* sousplit testbench harness
.include ../spice/sousplit.sp
.include lo_load.sp
.include ../build/sousplit_core.spice
.include ../build/sousplit_ldo.spice
.include ../build/sousplit_buffer.spice
.include ../build/sousplit_bias.spice

* defaults for a hand run; the deck and the corner override them
.param vdd=1.2 vdd_min=1.08 vdd_max=1.32 vtune_min=0.1 vtune_max=1.0
.param supply_pick=0 tune_pick=2 range_pick=0 enable_on=1
.param en_at=100p en_edge=30p kick_amp=0 en_from=0
.param step_at=1 step_edge=1n step_size=0

* supply, tuning, range and enable levels picked by number
.param vsup={supply_pick==1 ? vdd_min : (supply_pick==2 ? vdd_max : vdd)}
.param vtune_set={tune_pick==0 ? vtune_min : (tune_pick==1 ? vtune_max : (vtune_min+vtune_max)/2)}
.param range_set={range_pick*vsup}
.param en_end={enable_on*vsup}

* supply with its package resistance, written out so that it visibly follows the corner's vdd
vsup vdd_dc 0 {supply_pick==1 ? vdd_min : (supply_pick==2 ? vdd_max : vdd)}
rsup vdd_src vdd 0.2

* supply edge of step_size volts over step_edge, starting at step_at (none by default)
vstep vdd_src vdd_dc pwl(0 0 {step_at} 0 {step_at+step_edge} {step_size})

* reference and control inputs through their source impedance
vref vref_src 0 0.9
rref vref_src vref 1k
vtune vtune_src 0 {vtune_set}
rtune vtune_src vtune 1k
vrange range_src 0 {range_set}
rrange range_src range 1k
* EN starts at en_from times the supply, so en_from=1 starts a run enabled from its operating point
ven en_src 0 pwl(0 {en_from*vsup} {en_at} {en_from*vsup} {en_at+en_edge} {en_end})
ren en_src en 100

xdut vdd 0 vref vtune range en outp outn sousplit

* mixer LO port on each output
xloadp outp lo_load
xloadn outn lo_load

* differential kick into the drain taps at EN's 50% point
ikick xdut.xopen.dn xdut.xopen.dp pulse(0 {kick_amp} {en_at+en_edge/2} 2p 2p 4p 1)
