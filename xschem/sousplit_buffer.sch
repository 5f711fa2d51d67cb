v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {ipin.sym} -400 -370 0 0 {name=p2 lab=VREG}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=IB_BUF}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=INP}
C {ipin.sym} -400 -280 0 0 {name=p5 lab=INN}
C {opin.sym} -400 -250 0 0 {name=p6 lab=OUTP}
C {opin.sym} -400 -220 0 0 {name=p7 lab=OUTN}
C {iopin.sym} -400 -190 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 -300 0 0 {name=C1 model=cap_cmim w=16.5e-6 l=16.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -330 0 0 {name=l1 lab=INP}
C {lab_pin.sym} 0 -270 0 0 {name=l2 lab=GP}
T {16.5u square, 408 fF: gate keeps 0.87 of the input, Cin 53 fF} 40 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 300 -300 0 0 {name=R1 w=0.5e-6 l=8e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -330 0 0 {name=l3 lab=IB_BUF}
C {lab_pin.sym} 300 -270 0 0 {name=l4 lab=GP}
T {26 kOhm bias feed: corner near 13 MHz} 340 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 0 100 0 0 {name=M1[6:0] l=0.13u w=4.5u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l5 lab=XP}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=GP}
C {lab_pin.sym} 20 130 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 100 0 1 {name=l8 lab=VSS}
T {7 RF instances of one 4.5u finger: 21 x the 1.5u of M7, 1.08 mA} 60 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=M3 l=0.13u w=36u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l9 lab=OUTP}
C {lab_pin.sym} -20 -100 0 0 {name=l10 lab=VREG}
C {lab_pin.sym} 20 -70 0 1 {name=l11 lab=XP}
C {lab_pin.sym} 20 -100 0 1 {name=l12 lab=VSS}
T {w 36u: XP at 0.25 V, just above Vdsat of M1, small drain C} 60 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 600 -100 0 0 {name=R3 w=0.5e-6 l=77.3e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -130 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 600 -70 0 0 {name=l14 lab=OUTP}
T {1.08 kOhm: flattens the load, tempco offsets the gm spread} 640 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 700 0 0 0 {name=C10 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 700 -30 0 0 {name=l15 lab=INP}
C {lab_pin.sym} 700 30 0 0 {name=l16 lab=VSS}
T {wire 3 fF} 740 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 860 0 0 0 {name=C11 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 860 -30 0 0 {name=l17 lab=GP}
C {lab_pin.sym} 860 30 0 0 {name=l18 lab=VSS}
T {wire and MIM bottom plate 8 fF} 900 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1020 0 0 0 {name=C12 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l19 lab=XP}
C {lab_pin.sym} 1020 30 0 0 {name=l20 lab=VSS}
T {wire 2 fF} 1060 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1180 0 0 0 {name=C13 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 1180 -30 0 0 {name=l21 lab=OUTP}
C {lab_pin.sym} 1180 30 0 0 {name=l22 lab=VSS}
T {wire 8 fF} 1220 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 -300 0 0 {name=C2 model=cap_cmim w=16.5e-6 l=16.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -330 0 0 {name=l23 lab=INN}
C {lab_pin.sym} 1400 -270 0 0 {name=l24 lab=GN}
T {16.5u square, 408 fF: gate keeps 0.87 of the input, Cin 53 fF} 1440 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1700 -300 0 0 {name=R2 w=0.5e-6 l=8e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 -330 0 0 {name=l25 lab=IB_BUF}
C {lab_pin.sym} 1700 -270 0 0 {name=l26 lab=GN}
T {26 kOhm bias feed: corner near 13 MHz} 1740 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1400 100 0 0 {name=M2[6:0] l=0.13u w=4.5u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 70 0 1 {name=l27 lab=XN}
C {lab_pin.sym} 1380 100 0 0 {name=l28 lab=GN}
C {lab_pin.sym} 1420 130 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 1420 100 0 1 {name=l30 lab=VSS}
T {7 RF instances of one 4.5u finger: 21 x the 1.5u of M7, 1.08 mA} 1460 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -100 0 0 {name=M4 l=0.13u w=36u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -130 0 1 {name=l31 lab=OUTN}
C {lab_pin.sym} 1380 -100 0 0 {name=l32 lab=VREG}
C {lab_pin.sym} 1420 -70 0 1 {name=l33 lab=XN}
C {lab_pin.sym} 1420 -100 0 1 {name=l34 lab=VSS}
T {w 36u: XN at 0.25 V, just above Vdsat of M2, small drain C} 1460 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 2000 -100 0 0 {name=R4 w=0.5e-6 l=77.3e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 -130 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 2000 -70 0 0 {name=l36 lab=OUTN}
T {1.08 kOhm: flattens the load, tempco offsets the gm spread} 2040 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 0 0 0 {name=C14 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 0 {name=l37 lab=INN}
C {lab_pin.sym} 2100 30 0 0 {name=l38 lab=VSS}
T {wire 3 fF} 2140 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2260 0 0 0 {name=C15 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 2260 -30 0 0 {name=l39 lab=GN}
C {lab_pin.sym} 2260 30 0 0 {name=l40 lab=VSS}
T {wire and MIM bottom plate 8 fF} 2300 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2420 0 0 0 {name=C16 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l41 lab=XN}
C {lab_pin.sym} 2420 30 0 0 {name=l42 lab=VSS}
T {wire 2 fF} 2460 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2580 0 0 0 {name=C17 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 2580 -30 0 0 {name=l43 lab=OUTN}
C {lab_pin.sym} 2580 30 0 0 {name=l44 lab=VSS}
T {wire 8 fF} 2620 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 100 0 0 {name=M7 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 70 0 1 {name=l45 lab=NB}
C {lab_pin.sym} 2980 100 0 0 {name=l46 lab=IB_BUF}
C {lab_pin.sym} 3020 130 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 3020 100 0 1 {name=l48 lab=VSS}
T {one 1.5u finger: 1/21 of M1 and M2} 3060 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -100 0 0 {name=M8 l=0.13u w=1.71u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -130 0 1 {name=l49 lab=IB_BUF}
C {lab_pin.sym} 2980 -100 0 0 {name=l50 lab=VREG}
C {lab_pin.sym} 3020 -70 0 1 {name=l51 lab=NB}
C {lab_pin.sym} 3020 -100 0 1 {name=l52 lab=VSS}
T {w 1.71u = 36u/21: M3 density, NB tracks XP} 3060 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3300 0 0 0 {name=C20 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3300 -30 0 0 {name=l53 lab=IB_BUF}
C {lab_pin.sym} 3300 30 0 0 {name=l54 lab=VSS}
T {wire 2 fF} 3340 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3600 300 0 0 {name=C5 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3600 270 0 0 {name=l55 lab=VDD}
C {lab_pin.sym} 3600 330 0 0 {name=l56 lab=VSS}
T {1.35 pF: local return for the load common-mode current} 3640 280 0 0 0.2 0.2 {}
