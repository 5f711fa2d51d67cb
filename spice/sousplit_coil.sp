* sousplit tank coil
* Lumped model of the center-tapped tank coil with a drain tap in each half. The winding runs
* GP, DP, CT, DN, GN, so every mutual inductance is positive. Each half is 0.200 nH seen from its gate
* end with both halves carrying the differential current, and the tap sits where the open-circuit
* voltage from the center tap to the gate end is twice that to the drain tap. Series resistance is
* split in proportion to each segment's inductance for a differential Q of 15 at 24 GHz.

.subckt sousplit_coil GP DP CT DN GN

* center tap to drain tap
Lcp dp_r CT 32.5p
Rcp DP dp_r 0.7347
Lcn CT dn_r 32.5p
Rcn dn_r DN 0.7347

* drain tap to gate end
Lgp gp_r DP 54.94p
Rgp GP gp_r 1.24
Lgn DN gn_r 54.94p
Rgn gn_r GN 1.24

* coupling within a half and across halves
Kpp Lcp Lgp 0.7
Knn Lcn Lgn 0.7
Kcc Lcp Lcn 0.3
Kgg Lgp Lgn 0.3
Kcg Lcp Lgn 0.3
Kgc Lgp Lcn 0.3

* winding capacitance
Cwgp GP 0 2f
Cwdp DP 0 1f
Cwdn DN 0 1f
Cwgn GN 0 2f

.ends sousplit_coil
