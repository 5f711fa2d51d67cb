* sousplit tank coil
* Lumped model of the center-tapped tank coil with a drain tap in each half. The winding runs
* GP, DP, CT, DN, GN, so every mutual inductance is positive. Each half is 0.148 nH seen from its gate
* end with both halves carrying the differential current, and the tap sits where the open-circuit
* voltage from the center tap to the gate end is twice that to the drain tap. Series resistance is
* split in proportion to each segment's inductance for a differential Q of 15 at 24 GHz.

.subckt sousplit_coil GP DP CT DN GN

* Leads drawn inside the core, lumped at its pins, because the whole circuit's extraction holds
* capacitance only. Each is a straight bar, L = 0.2 l (ln(2 l/(w+t)) + 0.5 + (w+t)/(3 l)) nH with l in mm,
* summed along its path. Resistance uses 18 and 11 mOhm/sq for TopMetal1 and TopMetal2.
* Tap: 11 um of 4 um TopMetal1 (4.4 pH), 29.3 um of the 4 um TopMetal2 bridge over the gate straps
* (15.8 pH) and 23 um of the 20.6 um sheet (7.1 pH) from the pin to the capacitors' centroid, 27 pH and
* 0.15 Ohm. The DP and DN leads are 38 um apart, so their mutual inductance (about 4 pH, against the
* differential current) is left out. The pair sits nearer, 11 um of 4 um TopMetal1 and about 15 um of
* the 5 um drain bars (11 pH).
* Gate end: 18 um of 4 um TopMetal1 from the pin down to the strap at the pair's height (8.7 pH). GP then
* runs 25 um along its 5.5 um strap to the axis (12.5 pH), 21 pH and 0.16 Ohm. GN runs 10 um along its
* strap to the right A unit (3.5 pH), and the left A unit is a further 36 pH away down the riser, along the
* GN bar and up its metal5 riser. With each A unit taking half the gate current, the energy-equivalent
* lead is 8.7 + (3.5 + 39.9)/4 pH, 19.5 pH and 0.19 Ohm. The two straps run apart from the axis, so
* their mutual inductance is left out.

Ltp DP dp_l 27p
Rtp dp_l dp_c 0.15
Ltn DN dn_l 27p
Rtn dn_l dn_c 0.15
Lep GP gp_l 21p
Rep gp_l gp_c 0.16
Len GN gn_l 19.5p
Ren gn_l gn_c 0.19

* center tap to drain tap
* The winding is 0.895 of its length on the previous core (26.73 and 45.2 pH), with Q kept, because the
* redrawn core added tank capacitance and lowered the band by about 5%.
Lcp dp_r CT 23.92p
Rcp dp_c dp_r 0.5409
Lcn CT dn_r 23.92p
Rcn dn_r dn_c 0.5409

* drain tap to gate end
Lgp gp_r dp_c 40.45p
Rgp gp_c gp_r 0.9129
Lgn dn_c gn_r 40.45p
Rgn gn_r gn_c 0.9129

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
