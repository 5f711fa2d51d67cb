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
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 0 0 0 0 {name=M1[11:0] l=0.13u w=5u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=DP}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=GN}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=CS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {12 RF instances of one 5u finger per side: gm near 20 mS at tt; 5u fingers need a third of the instances of 2u ones for about 25% more gate loss} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 380 0 0 0 {name=M2[11:0] l=0.13u w=5u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 -30 0 1 {name=l5 lab=DN}
C {lab_pin.sym} 360 0 0 0 {name=l6 lab=GP}
C {lab_pin.sym} 400 30 0 1 {name=l7 lab=CS}
C {lab_pin.sym} 400 0 0 1 {name=l8 lab=VSS}
T {as M1} 420 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 0 0 0 {name=M3 l=0.13u w=48u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -30 0 1 {name=l9 lab=CS}
C {lab_pin.sym} 740 0 0 0 {name=l10 lab=EN_ON}
C {lab_pin.sym} 780 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 780 0 0 1 {name=l12 lab=VSS}
T {enable 48u in triode: CS near 0.2 V, pair near Vgs = 0.7 V, total power 11.5 mW at tt} 800 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1140 0 0 0 {name=C1 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 1140 -30 0 1 {name=l13 lab=CS}
C {lab_pin.sym} 1140 30 0 1 {name=l14 lab=VSS}
T {1 pF bypass: CS quiet at 2f0} 1180 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=M4 l=0.13u w=76u ng=38 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l15 lab=VREG}
C {lab_pin.sym} -20 220 0 0 {name=l16 lab=VREG}
C {lab_pin.sym} 20 250 0 1 {name=l17 lab=REP}
C {lab_pin.sym} 20 220 0 1 {name=l18 lab=VSS}
T {replica 76u diode on VREG: near the oscillating core's 6 mA with EN low} 40 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 220 0 0 {name=M5 l=0.13u w=68u ng=34 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 190 0 1 {name=l19 lab=REP}
C {lab_pin.sym} 360 220 0 0 {name=l20 lab=EN_B}
C {lab_pin.sym} 400 250 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 400 220 0 1 {name=l22 lab=VSS}
T {68u: REP near 0.13 V} 420 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 220 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 190 0 1 {name=l23 lab=EN_B}
C {lab_pin.sym} 740 220 0 0 {name=l24 lab=EN}
C {lab_pin.sym} 780 250 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 780 220 0 1 {name=l26 lab=VSS}
T {EN inverter on VREG} 800 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 220 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 190 0 1 {name=l27 lab=VREG}
C {lab_pin.sym} 1120 220 0 0 {name=l28 lab=EN}
C {lab_pin.sym} 1160 250 0 1 {name=l29 lab=EN_B}
C {lab_pin.sym} 1160 220 0 1 {name=l30 lab=VREG}
T {2u: pulls EN_B up as fast as M6 pulls down} 1180 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=M8 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l31 lab=EN_ON}
C {lab_pin.sym} -20 440 0 0 {name=l32 lab=EN_B}
C {lab_pin.sym} 20 470 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 20 440 0 1 {name=l34 lab=VSS}
T {enable driver: M3 on within 0.1 ns} 40 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 440 0 0 {name=M9 l=0.13u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 410 0 1 {name=l35 lab=VREG}
C {lab_pin.sym} 360 440 0 0 {name=l36 lab=EN_B}
C {lab_pin.sym} 400 470 0 1 {name=l37 lab=EN_ON}
C {lab_pin.sym} 400 440 0 1 {name=l38 lab=VREG}
T {6u: charges the M3 gate in about 20 ps} 420 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 440 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 410 0 1 {name=l39 lab=RANGE_B}
C {lab_pin.sym} 740 440 0 0 {name=l40 lab=RANGE}
C {lab_pin.sym} 780 470 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 780 440 0 1 {name=l42 lab=VSS}
T {RANGE inverter on VREG} 800 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 440 0 0 {name=M11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 410 0 1 {name=l43 lab=VREG}
C {lab_pin.sym} 1120 440 0 0 {name=l44 lab=RANGE}
C {lab_pin.sym} 1160 470 0 1 {name=l45 lab=RANGE_B}
C {lab_pin.sym} 1160 440 0 1 {name=l46 lab=VREG}
T {2u: as M7} 1180 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 660 0 0 {name=R10 w=0.5u l=13.2u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 630 0 1 {name=l47 lab=VREG}
C {lab_pin.sym} 0 690 0 1 {name=l48 lab=T1}
T {ladder on VREG, 180 kOhm in all: 5 uA} 40 600 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 380 660 0 0 {name=R11 w=0.5u l=14.7u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 380 630 0 1 {name=l49 lab=T1}
C {lab_pin.sym} 380 690 0 1 {name=l50 lab=T2}
T {T1 at 0.80 of VREG (0.72 V)} 420 600 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 760 660 0 0 {name=R12 w=0.5u l=38.2u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 760 630 0 1 {name=l51 lab=T2}
C {lab_pin.sym} 760 690 0 1 {name=l52 lab=VSS}
T {T2 at 0.58 of VREG (0.52 V)} 800 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1140 660 0 0 {name=M20[5:0] l=0.15u w=3u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 630 0 1 {name=l53 lab=VTUNE}
C {lab_pin.sym} 1120 660 0 0 {name=l54 lab=GP}
C {lab_pin.sym} 1160 690 0 1 {name=l55 lab=VTUNE}
C {lab_pin.sym} 1160 660 0 1 {name=l56 lab=VSS}
T {6 RF fingers of 3u per side on the gate ends, gates at VREG through the coil: twice the tap swing spreads the step from VTUNE 0.2 V to 0.8 V. L 0.15u in every group: more swing per finger than 0.13u at about the same Q} 1180 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 0 880 0 0 {name=M21[5:0] l=0.15u w=3u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 850 0 1 {name=l57 lab=VTUNE}
C {lab_pin.sym} -20 880 0 0 {name=l58 lab=GN}
C {lab_pin.sym} 20 910 0 1 {name=l59 lab=VTUNE}
C {lab_pin.sym} 20 880 0 1 {name=l60 lab=VSS}
T {as the P side} 40 820 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 380 880 0 0 {name=R13 w=0.5u l=368u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 380 850 0 1 {name=l61 lab=T1}
C {lab_pin.sym} 380 910 0 1 {name=l62 lab=VB1}
T {1 MOhm: with 3.7 pF the level carries about 5 nV/sqrt(Hz) at 1 MHz} 420 820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 760 880 0 0 {name=C30[2:0] model=cap_cmim w=29u l=29u m=1 spiceprefix=X}
C {lab_pin.sym} 760 850 0 1 {name=l63 lab=VB1}
C {lab_pin.sym} 760 910 0 1 {name=l64 lab=VSS}
T {3.7 pF MIM as three 29u units, the drawn MIM stops at 30u; no gate leakage through the 1 MOhm} 800 820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1140 880 0 0 {name=C31 model=cap_cmim w=21u l=21u m=1 spiceprefix=X}
C {lab_pin.sym} 1140 850 0 1 {name=l65 lab=DP}
C {lab_pin.sym} 1140 910 0 1 {name=l66 lab=VGP1}
T {650 fF coupling: the group keeps over 0.9 of the tap swing} 1180 820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1100 0 0 {name=C32 model=cap_cmim w=21u l=21u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1070 0 1 {name=l67 lab=DN}
C {lab_pin.sym} 0 1130 0 1 {name=l68 lab=VGN1}
T {as the P side} 40 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 380 1100 0 0 {name=R14 w=0.5u l=1.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 380 1070 0 1 {name=l69 lab=VGP1}
C {lab_pin.sym} 380 1130 0 1 {name=l70 lab=VB1}
T {1 kOhm gate bias: noise through Kvco and Q budget} 420 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 760 1100 0 0 {name=R15 w=0.5u l=1.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 760 1070 0 1 {name=l71 lab=VGN1}
C {lab_pin.sym} 760 1130 0 1 {name=l72 lab=VB1}
T {as the P side} 800 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1140 1100 0 0 {name=M30[2:0] l=0.15u w=4.5u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 1070 0 1 {name=l73 lab=VTUNE}
C {lab_pin.sym} 1120 1100 0 0 {name=l74 lab=VGP1}
C {lab_pin.sym} 1160 1130 0 1 {name=l75 lab=VTUNE}
C {lab_pin.sym} 1160 1100 0 1 {name=l76 lab=VSS}
T {3 RF fingers of 4.5u x 0.15u per side, gates at 0.72 V: step near VTUNE 0.3 V} 1180 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 0 1320 0 0 {name=M31[2:0] l=0.15u w=4.5u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1290 0 1 {name=l77 lab=VTUNE}
C {lab_pin.sym} -20 1320 0 0 {name=l78 lab=VGN1}
C {lab_pin.sym} 20 1350 0 1 {name=l79 lab=VTUNE}
C {lab_pin.sym} 20 1320 0 1 {name=l80 lab=VSS}
T {as the P side} 40 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 380 1320 0 0 {name=R16 w=0.5u l=368u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 380 1290 0 1 {name=l81 lab=T2}
C {lab_pin.sym} 380 1350 0 1 {name=l82 lab=VB2}
T {as the T1 filter} 420 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 760 1320 0 0 {name=C40[2:0] model=cap_cmim w=29u l=29u m=1 spiceprefix=X}
C {lab_pin.sym} 760 1290 0 1 {name=l83 lab=VB2}
C {lab_pin.sym} 760 1350 0 1 {name=l84 lab=VSS}
T {as the T1 filter} 800 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1140 1320 0 0 {name=C41 model=cap_cmim w=21u l=21u m=1 spiceprefix=X}
C {lab_pin.sym} 1140 1290 0 1 {name=l85 lab=DP}
C {lab_pin.sym} 1140 1350 0 1 {name=l86 lab=VGP2}
T {as the T1 group} 1180 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1540 0 0 {name=C42 model=cap_cmim w=21u l=21u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1510 0 1 {name=l87 lab=DN}
C {lab_pin.sym} 0 1570 0 1 {name=l88 lab=VGN2}
T {as the P side} 40 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 380 1540 0 0 {name=R17 w=0.5u l=1.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 380 1510 0 1 {name=l89 lab=VGP2}
C {lab_pin.sym} 380 1570 0 1 {name=l90 lab=VB2}
T {as the T1 group} 420 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 760 1540 0 0 {name=R18 w=0.5u l=1.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 760 1510 0 1 {name=l91 lab=VGN2}
C {lab_pin.sym} 760 1570 0 1 {name=l92 lab=VB2}
T {as the P side} 800 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1140 1540 0 0 {name=M40[2:0] l=0.15u w=4.5u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 1510 0 1 {name=l93 lab=VTUNE}
C {lab_pin.sym} 1120 1540 0 0 {name=l94 lab=VGP2}
C {lab_pin.sym} 1160 1570 0 1 {name=l95 lab=VTUNE}
C {lab_pin.sym} 1160 1540 0 1 {name=l96 lab=VSS}
T {as the T1 group, gates at 0.52 V: step near VTUNE 0.15 V} 1180 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 0 1760 0 0 {name=M41[2:0] l=0.15u w=4.5u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1730 0 1 {name=l97 lab=VTUNE}
C {lab_pin.sym} -20 1760 0 0 {name=l98 lab=VGN2}
C {lab_pin.sym} 20 1790 0 1 {name=l99 lab=VTUNE}
C {lab_pin.sym} 20 1760 0 1 {name=l100 lab=VSS}
T {as the P side} 40 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 380 1760 0 0 {name=C4 model=cap_cmim w=11u l=11u m=1 spiceprefix=X}
C {lab_pin.sym} 380 1730 0 1 {name=l101 lab=DP}
C {lab_pin.sym} 380 1790 0 1 {name=l102 lab=BA}
T {bank 180 fF: range step near 1.1 GHz} 420 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 760 1760 0 0 {name=C5 model=cap_cmim w=11u l=11u m=1 spiceprefix=X}
C {lab_pin.sym} 760 1730 0 1 {name=l103 lab=DN}
C {lab_pin.sym} 760 1790 0 1 {name=l104 lab=BB}
T {as C4} 800 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1140 1760 0 0 {name=M14[11:0] l=0.13u w=22u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 1730 0 1 {name=l105 lab=BA}
C {lab_pin.sym} 1120 1760 0 0 {name=l106 lab=RANGE_B}
C {lab_pin.sym} 1160 1790 0 1 {name=l107 lab=BB}
C {lab_pin.sym} 1160 1760 0 1 {name=l108 lab=VSS}
T {12 RF instances of one 22u finger: Ron near 5 Ohm, on in range 0; the channel middle is a differential ground, so wide fingers cost little} 1180 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 1980 0 0 {name=R3 w=0.5u l=7u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1950 0 1 {name=l109 lab=BA}
C {lab_pin.sym} 0 2010 0 1 {name=l110 lab=VSS}
T {20 kOhm: switch source and drain at VSS} 40 1920 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 380 1980 0 0 {name=R4 w=0.5u l=7u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 380 1950 0 1 {name=l111 lab=BB}
C {lab_pin.sym} 380 2010 0 1 {name=l112 lab=VSS}
T {as R3} 420 1920 0 0 0.2 0.2 {}
