* mixer LO port load

.subckt lo_load OUT

* pad and wiring
C1 OUT 0 60f

* switch gates, AC coupled and biased
C2 OUT gate 200f
R1 gate bias 5k
V1 bias 0 0.6
V2 channel 0 0.3
XM1 channel gate channel 0 sg13_lv_nmos w=10u l=0.13u ng=1 m=1
XM2 channel gate channel 0 sg13_lv_nmos w=10u l=0.13u ng=1 m=1

.ends lo_load
