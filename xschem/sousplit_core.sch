v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p900 lab=VREG}
C {iopin.sym} -200 -370 0 0 {name=p901 lab=VSS}
C {iopin.sym} -200 -340 0 0 {name=p902 lab=DP}
C {iopin.sym} -200 -310 0 0 {name=p903 lab=DN}
C {iopin.sym} -200 -280 0 0 {name=p904 lab=GP}
C {iopin.sym} -200 -250 0 0 {name=p905 lab=GN}
C {ipin.sym} -200 -220 0 0 {name=p906 lab=EN}
C {ipin.sym} -200 -190 0 0 {name=p907 lab=RANGE}
C {ipin.sym} -200 -160 0 0 {name=p908 lab=VTUNE}
C {ipin.sym} -200 -130 0 0 {name=p909 lab=VREF_F}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=110u ng=55 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=DP}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=GN}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=CS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {pair 110u: loop gain 1.5 at ss_hot, 4 mA, range 0 bottom} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 0 0 0 {name=M2 l=0.13u w=110u ng=55 m=1 model=sg13_lv_nmos spiceprefix=X}
T {110u: matches M1} 420 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 -30 0 1 {name=l5 lab=DN}
C {lab_pin.sym} 360 0 0 0 {name=l6 lab=GP}
C {lab_pin.sym} 400 30 0 1 {name=l7 lab=CS}
C {lab_pin.sym} 400 0 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 0 0 0 {name=M3 l=0.13u w=28u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -30 0 1 {name=l9 lab=CS}
C {lab_pin.sym} 740 0 0 0 {name=l10 lab=EN_ON}
C {lab_pin.sym} 780 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 780 0 0 1 {name=l12 lab=VSS}
T {enable 28u triode: CS near 0.4 V, 4 mA at tt} 800 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1140 0 0 0 {name=C1 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 1140 -30 0 1 {name=l13 lab=CS}
C {lab_pin.sym} 1140 30 0 1 {name=l14 lab=VSS}
T {1 pF bypass: CS quiet at 2f0} 1180 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=M4 l=0.13u w=90u ng=45 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l15 lab=VREG}
C {lab_pin.sym} -20 220 0 0 {name=l16 lab=VREG}
C {lab_pin.sym} 20 250 0 1 {name=l17 lab=REP}
C {lab_pin.sym} 20 220 0 1 {name=l18 lab=VSS}
T {replica pair 90u} 40 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 220 0 0 {name=M5 l=0.13u w=36u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 190 0 1 {name=l19 lab=REP}
C {lab_pin.sym} 360 220 0 0 {name=l20 lab=EN_B}
C {lab_pin.sym} 400 250 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 400 220 0 1 {name=l22 lab=VSS}
T {replica switch 36u: 4.0 mA at tt, as oscillating core} 420 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 220 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 190 0 1 {name=l23 lab=EN_B}
C {lab_pin.sym} 740 220 0 0 {name=l24 lab=EN}
C {lab_pin.sym} 780 250 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 780 220 0 1 {name=l26 lab=VSS}
T {EN inverter on VREG} 800 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 220 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2u: pulls EN_B up as fast as M6 pulls down} 1180 160 0 0 0.2 0.2 {}
C {lab_pin.sym} 1160 250 0 1 {name=l27 lab=EN_B}
C {lab_pin.sym} 1120 220 0 0 {name=l28 lab=EN}
C {lab_pin.sym} 1160 190 0 1 {name=l29 lab=VREG}
C {lab_pin.sym} 1160 220 0 1 {name=l30 lab=VREG}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=M8 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l31 lab=EN_ON}
C {lab_pin.sym} -20 440 0 0 {name=l32 lab=EN_B}
C {lab_pin.sym} 20 470 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 20 440 0 1 {name=l34 lab=VSS}
T {enable driver: M3 on within 0.1 ns} 40 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 440 0 0 {name=M9 l=0.13u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
T {6u: charges the M3 gate in about 20 ps} 420 380 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 470 0 1 {name=l35 lab=EN_ON}
C {lab_pin.sym} 360 440 0 0 {name=l36 lab=EN_B}
C {lab_pin.sym} 400 410 0 1 {name=l37 lab=VREG}
C {lab_pin.sym} 400 440 0 1 {name=l38 lab=VREG}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 440 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 410 0 1 {name=l39 lab=RANGE_B}
C {lab_pin.sym} 740 440 0 0 {name=l40 lab=RANGE}
C {lab_pin.sym} 780 470 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 780 440 0 1 {name=l42 lab=VSS}
T {RANGE inverter on VREG} 800 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 440 0 0 {name=M11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2u: as M7} 1180 380 0 0 0.2 0.2 {}
C {lab_pin.sym} 1160 470 0 1 {name=l43 lab=RANGE_B}
C {lab_pin.sym} 1120 440 0 0 {name=l44 lab=RANGE}
C {lab_pin.sym} 1160 410 0 1 {name=l45 lab=VREG}
C {lab_pin.sym} 1160 440 0 1 {name=l46 lab=VREG}
C {sg13g2_pr/cap_cmim.sym} 0 660 0 0 {name=C2 model=cap_cmim w=24u l=24u m=1 spiceprefix=X}
C {lab_pin.sym} 0 630 0 1 {name=l47 lab=DP}
C {lab_pin.sym} 0 690 0 1 {name=l48 lab=VGP}
T {860 fF coupling: keeps most of the varactor swing} 40 600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 380 660 0 0 {name=C3 model=cap_cmim w=24u l=24u m=1 spiceprefix=X}
T {as C2} 420 600 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 630 0 1 {name=l49 lab=DN}
C {lab_pin.sym} 380 690 0 1 {name=l50 lab=VGN}
C {sg13g2_pr/rppd.sym} 760 660 0 0 {name=R1 w=0.5u l=1.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 760 630 0 1 {name=l51 lab=VGP}
C {lab_pin.sym} 760 690 0 1 {name=l52 lab=VREF_F}
T {1 kOhm gate bias: noise and Q budget} 800 600 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1140 660 0 0 {name=R2 w=0.5u l=1.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {as R1} 1180 600 0 0 0.2 0.2 {}
C {lab_pin.sym} 1140 630 0 1 {name=l53 lab=VGN}
C {lab_pin.sym} 1140 690 0 1 {name=l54 lab=VREF_F}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 880 0 0 {name=M12 l=0.5u w=46u ng=23 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 850 0 1 {name=l55 lab=VTUNE}
C {lab_pin.sym} -20 880 0 0 {name=l56 lab=VGP}
C {lab_pin.sym} 20 910 0 1 {name=l57 lab=VTUNE}
C {lab_pin.sym} 20 880 0 1 {name=l58 lab=VSS}
T {varactor 46u x 0.5u: 1.4 GHz span per range} 40 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 880 0 0 {name=M13 l=0.5u w=46u ng=23 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as M12} 420 820 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 850 0 1 {name=l59 lab=VTUNE}
C {lab_pin.sym} 360 880 0 0 {name=l60 lab=VGN}
C {lab_pin.sym} 400 910 0 1 {name=l61 lab=VTUNE}
C {lab_pin.sym} 400 880 0 1 {name=l62 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 760 880 0 0 {name=C4 model=cap_cmim w=9u l=9u m=1 spiceprefix=X}
C {lab_pin.sym} 760 850 0 1 {name=l63 lab=DP}
C {lab_pin.sym} 760 910 0 1 {name=l64 lab=BA}
T {bank 120 fF: 0.75 GHz step, ranges overlap 0.6 GHz} 800 820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1140 880 0 0 {name=C5 model=cap_cmim w=9u l=9u m=1 spiceprefix=X}
T {as C4} 1180 820 0 0 0.2 0.2 {}
C {lab_pin.sym} 1140 850 0 1 {name=l65 lab=DN}
C {lab_pin.sym} 1140 910 0 1 {name=l66 lab=BB}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=M14 l=0.13u w=110u ng=55 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l67 lab=BA}
C {lab_pin.sym} -20 1100 0 0 {name=l68 lab=RANGE_B}
C {lab_pin.sym} 20 1130 0 1 {name=l69 lab=BB}
C {lab_pin.sym} 20 1100 0 1 {name=l70 lab=VSS}
T {bank switch 110u: Ron 11 Ohm, on in range 0} 40 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 380 1100 0 0 {name=R3 w=0.5u l=7u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 380 1070 0 1 {name=l71 lab=BA}
C {lab_pin.sym} 380 1130 0 1 {name=l72 lab=VSS}
T {20 kOhm: switch source and drain at VSS} 420 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 760 1100 0 0 {name=R4 w=0.5u l=7u model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {as R3} 800 1040 0 0 0.2 0.2 {}
C {lab_pin.sym} 760 1070 0 1 {name=l73 lab=BB}
C {lab_pin.sym} 760 1130 0 1 {name=l74 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1140 1100 0 0 {name=C6 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 1140 1070 0 1 {name=l75 lab=DP}
C {lab_pin.sym} 1140 1130 0 1 {name=l76 lab=VSS}
T {wiring estimate, tap} 1180 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1320 0 0 {name=C7 model=cparasitic C=6f spiceprefix=X}
T {6 fF: as C6} 40 1260 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 1290 0 1 {name=l77 lab=DN}
C {lab_pin.sym} 0 1350 0 1 {name=l78 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 380 1320 0 0 {name=C8 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 380 1290 0 1 {name=l79 lab=GP}
C {lab_pin.sym} 380 1350 0 1 {name=l80 lab=VSS}
T {wiring estimate, gate end} 420 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 760 1320 0 0 {name=C9 model=cparasitic C=4f spiceprefix=X}
T {4 fF: as C8} 800 1260 0 0 0.2 0.2 {}
C {lab_pin.sym} 760 1290 0 1 {name=l81 lab=GN}
C {lab_pin.sym} 760 1350 0 1 {name=l82 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1140 1320 0 0 {name=C10 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1140 1290 0 1 {name=l83 lab=CS}
C {lab_pin.sym} 1140 1350 0 1 {name=l84 lab=VSS}
T {wiring estimate, common source} 1180 1260 0 0 0.2 0.2 {}
