* sousplit tank coil
* Lumped model of the center-tapped tank coil with a drain tap in each half. The winding runs
* GP, DP, CT, DN, GN, so every mutual inductance is positive. Each half is 0.165 nH seen from its gate
* end with both halves carrying the differential current, and the tap sits where the open-circuit
* voltage from the center tap to the gate end is twice that to the drain tap. Series resistance is
* split in proportion to each segment's inductance for a differential Q of 15 at 24 GHz.

.subckt sousplit_coil GP DP CT DN GN

* Leads drawn inside the core, lumped at its pins, because the extraction holds capacitance only.
* Each is a straight bar, L = 0.2 l (ln(2 l/(w+t)) + 0.5 + (w+t)/(3 l)) nH with l in mm, summed along
* its path. The twins are 38 to 47 um apart, over three times a lead's length, so their mutual
* inductance is left out. Resistance uses 18 and 11 mOhm/sq for TopMetal1 and TopMetal2.
* Tap: 14 um of 3 um TopMetal1 (6.4 pH) plus 29 um of the 20.6 um sheet (9.9 pH) from the pin to the
* capacitors' centroid, 16 pH and 0.1 Ohm. The pair sits nearer, 12 um of 2 um TopMetal1 (6 pH).
* Gate end: 23 um of 2.6 um TopMetal2 (12.4 pH) and 16 to 25 um of 1.2 um Metal4 to the two B devices
* in parallel (7 pH), 19 pH and 0.1 Ohm.
* The Metal4 drain and gate tracks along the pair (up to 2 Ohm) are in series with the pair's own
* branches, where they cost about 1% of the tank's parallel resistance, so their resistance is left out.

Ltp DP dp_l 16p
Rtp dp_l dp_c 0.1
Ltn DN dn_l 16p
Rtn dn_l dn_c 0.1
Lep GP gp_l 19p
Rep gp_l gp_c 0.1
Len GN gn_l 19p
Ren gn_l gn_c 0.1

* center tap to drain tap
Lcp dp_r CT 26.73p
Rcp dp_c dp_r 0.6044
Lcn CT dn_r 26.73p
Rcn dn_r dn_c 0.6044

* drain tap to gate end
Lgp gp_r dp_c 45.2p
Rgp gp_c gp_r 1.02
Lgn dn_c gn_r 45.2p
Rgn gn_r gn_c 1.02

* coupling within a half and across halves
Kpp Lcp Lgp 0.7
Knn Lcn Lgn 0.7
Kcc Lcp Lcn 0.3
Kgg Lgp Lgn 0.3
Kcg Lcp Lgn 0.3
Kgc Lgp Lcn 0.3

* winding capacitance
Cwgp gp_c 0 2f
Cwdp dp_c 0 1f
Cwdn dn_c 0 1f
Cwgn gn_c 0 2f

.ends sousplit_coil
