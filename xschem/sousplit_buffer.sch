v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sousplit buffer} -700 -680 0 0 0.4 0.4 {}
C {iopin.sym} -700 -520 0 0 {name=p1 lab=VDD}
C {ipin.sym} -160 80 0 0 {name=p2 lab=VREG}
C {ipin.sym} -140 35 0 0 {name=p3 lab=IB_BUF}
C {ipin.sym} -100 -300 0 1 {name=p4 lab=INP}
C {ipin.sym} 100 -300 0 0 {name=p5 lab=INN}
C {opin.sym} -600 -380 0 1 {name=p6 lab=OUTP}
C {opin.sym} 600 -380 0 0 {name=p7 lab=OUTN}
C {iopin.sym} -700 200 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/rsil.sym} -400 -430 0 1 {name=R3 w=0.5e-6 l=77.3e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X}
N -400 -460 -400 -520 {lab=VDD}
N -400 -400 -400 -380 {lab=OUTP}
N -400 -380 -600 -380 {lab=OUTP}
T {1.08 kOhm: flattens the load,
tempco offsets the gm spread} -660 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -380 -320 0 1 {name=M3 l=0.13u w=36u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X}
N -400 -380 -400 -350 {lab=OUTP}
C {lab_pin.sym} -360 -320 0 1 {name=l1 sig_type=std_logic lab=VREG}
C {lab_pin.sym} -400 -320 0 0 {name=l2 sig_type=std_logic lab=VSS}
T {w 36u: XP at 0.25 V,
just above Vdsat of M1,
small drain C} -660 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} -380 -200 0 1 {name=M1[6:0] l=0.13u w=4.5u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
N -400 -290 -400 -260 {lab=XP}
N -400 -260 -400 -230 {lab=XP}
C {lab_pin.sym} -400 -260 0 0 {name=l3 sig_type=std_logic lab=XP}
N -400 -200 -400 -170 {lab=VSS}
N -400 -170 -400 200 {lab=VSS}
T {7 RF instances of one
4.5u finger: 12.6 x the
2.5u of M7, 0.6 mA idle} -660 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -170 -250 0 0 {name=C1 model=cap_cmim w=16.5e-6 l=16.5e-6 m=1 spiceprefix=X}
N -100 -300 -170 -300 {lab=INP}
N -170 -300 -170 -280 {lab=INP}
N -170 -220 -170 -200 {lab=GP}
N -360 -200 -230 -200 {lab=GP}
N -230 -200 -170 -200 {lab=GP}
C {lab_pin.sym} -230 -200 0 0 {name=l4 sig_type=std_logic lab=GP}
T {16.5u square, 408 fF: gate keeps
0.87 of the input, Cin 53 fF} -330 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -230 -100 2 0 {name=R1 w=1e-6 l=1.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N -230 -200 -230 -130 {lab=GP}
N -230 -70 -230 -40 {lab=BF}
T {0.5 kOhm: its thermal noise
stays near 1.4 nV on the gates} -400 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 400 -430 0 0 {name=R4 w=0.5e-6 l=77.3e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X}
N 400 -460 400 -520 {lab=VDD}
N 400 -400 400 -380 {lab=OUTN}
N 400 -380 600 -380 {lab=OUTN}
T {1.08 kOhm: flattens the load,
tempco offsets the gm spread} 490 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 -320 0 0 {name=M4 l=0.13u w=36u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X}
N 400 -380 400 -350 {lab=OUTN}
C {lab_pin.sym} 360 -320 0 0 {name=l5 sig_type=std_logic lab=VREG}
C {lab_pin.sym} 400 -320 0 1 {name=l6 sig_type=std_logic lab=VSS}
T {w 36u: XN at 0.25 V,
just above Vdsat of M2,
small drain C} 490 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 380 -200 0 0 {name=M2[6:0] l=0.13u w=4.5u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
N 400 -290 400 -260 {lab=XN}
N 400 -260 400 -230 {lab=XN}
C {lab_pin.sym} 400 -260 0 1 {name=l7 sig_type=std_logic lab=XN}
N 400 -200 400 -170 {lab=VSS}
N 400 -170 400 200 {lab=VSS}
T {7 RF instances of one
4.5u finger: 12.6 x the
2.5u of M7, 0.6 mA idle} 490 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 170 -250 0 1 {name=C2 model=cap_cmim w=16.5e-6 l=16.5e-6 m=1 spiceprefix=X}
N 100 -300 170 -300 {lab=INN}
N 170 -300 170 -280 {lab=INN}
N 170 -220 170 -200 {lab=GN}
N 360 -200 230 -200 {lab=GN}
N 230 -200 170 -200 {lab=GN}
C {lab_pin.sym} 230 -200 0 1 {name=l8 sig_type=std_logic lab=GN}
T {16.5u square, 408 fF: gate keeps
0.87 of the input, Cin 53 fF} 180 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 230 -100 2 1 {name=R2 w=1e-6 l=1.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 230 -200 230 -130 {lab=GN}
N 230 -70 230 -40 {lab=BF}
T {0.5 kOhm: its thermal noise
stays near 1.4 nV on the gates} 250 -120 0 0 0.2 0.2 {}
N -230 -40 0 -40 {lab=BF}
N 0 -40 160 -40 {lab=BF}
N 160 -40 230 -40 {lab=BF}
C {sg13g2_pr/rhigh.sym} 0 -10 0 0 {name=R5 w=0.5e-6 l=84e-6 model=rhigh body=VSS spiceprefix=X b=7 m=1}
T {2.2 MOhm, 8 bends: with C6 a
4.3 kHz pole, 0.8 nV at 1 MHz} -260 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 160 -10 0 0 {name=C6 model=cap_cmim w=75e-6 l=75e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 160 20 0 0 {name=l29 sig_type=std_logic lab=VSS}
T {17 pF: the gates draw no DC, so
the pole costs no settling in use} 190 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 160 -40 0 1 {name=l30 sig_type=std_logic lab=BF}
N 0 20 0 35 {lab=IB_BUF}
N 0 35 0 50 {lab=IB_BUF}
N -140 35 0 35 {lab=IB_BUF}
N 0 35 120 35 {lab=IB_BUF}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 80 0 0 {name=M8 l=0.13u w=2.86u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -160 80 -40 80 {lab=VREG}
C {lab_pin.sym} 0 80 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 170 0 1 {name=M7 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 0 110 0 140 {lab=NB}
C {lab_pin.sym} 0 125 0 0 {name=l10 sig_type=std_logic lab=NB}
N 40 170 120 170 {lab=IB_BUF}
N 120 170 120 35 {lab=IB_BUF}
N 0 170 0 200 {lab=VSS}
T {w 2.86u = 36u/12.6: M3
density, NB tracks XP} 140 90 0 0 0.2 0.2 {}
T {one 2.5u finger: 45 uA sets
0.6 mA per side, for the power limit} -280 160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 80 0 0 {name=C5 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
N 1000 50 1000 -520 {lab=VDD}
N 1000 110 1000 200 {lab=VSS}
T {1.35 pF: local return for
the load common-mode current} 1020 130 0 0 0.2 0.2 {}
T {wire estimates: 3 fF at the input, 8 fF at the gate with the MIM bottom plate, 2 fF at the cascode source, 8 fF at the output} -700 270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -560 350 0 0 {name=C10 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} -560 320 0 0 {name=l11 sig_type=std_logic lab=INP}
C {lab_pin.sym} -560 380 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -420 350 0 0 {name=C11 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} -420 320 0 0 {name=l13 sig_type=std_logic lab=GP}
C {lab_pin.sym} -420 380 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -280 350 0 0 {name=C12 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} -280 320 0 0 {name=l15 sig_type=std_logic lab=XP}
C {lab_pin.sym} -280 380 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -140 350 0 0 {name=C13 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} -140 320 0 0 {name=l17 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} -140 380 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 350 0 0 {name=C20 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 320 0 0 {name=l19 sig_type=std_logic lab=IB_BUF}
C {lab_pin.sym} 0 380 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 140 350 0 0 {name=C14 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 140 320 0 0 {name=l21 sig_type=std_logic lab=INN}
C {lab_pin.sym} 140 380 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 280 350 0 0 {name=C15 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 280 320 0 0 {name=l23 sig_type=std_logic lab=GN}
C {lab_pin.sym} 280 380 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 420 350 0 0 {name=C16 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 420 320 0 0 {name=l25 sig_type=std_logic lab=XN}
C {lab_pin.sym} 420 380 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 560 350 0 0 {name=C17 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 560 320 0 0 {name=l27 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 560 380 0 0 {name=l28 sig_type=std_logic lab=VSS}
N -700 -520 -400 -520 {lab=VDD}
N -400 -520 400 -520 {lab=VDD}
N 400 -520 1000 -520 {lab=VDD}
N -700 200 -400 200 {lab=VSS}
N -400 200 0 200 {lab=VSS}
N 0 200 400 200 {lab=VSS}
N 400 200 1000 200 {lab=VSS}
