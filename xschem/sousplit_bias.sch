v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sousplit bias} -200 -560 0 0 0.2 0.2 {}
C {iopin.sym} -200 -480 0 0 {name=p1 lab=VDD}
C {ipin.sym} -200 -450 0 0 {name=p2 lab=VREF}
C {opin.sym} -200 -420 0 0 {name=p3 lab=IB_OTA}
C {opin.sym} -200 -390 0 0 {name=p4 lab=IB_BUF}
C {iopin.sym} -200 -360 0 0 {name=p5 lab=VSS}
C {opin.sym} -200 -330 0 0 {name=p6 lab=NREF}
C {ipin.sym} -200 -300 0 0 {name=p7 lab=NFB}
T {NREF and NFB break the follower loop for its loop-gain bench. The level above must join them.} -200 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=M1 l=8u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 0 0 0 {name=l1 lab=VREF}
C {lab_pin.sym} 120 -30 0 1 {name=l2 lab=NREF}
C {lab_pin.sym} 120 30 0 1 {name=l3 lab=NS}
C {lab_pin.sym} 120 0 0 1 {name=l4 lab=VSS}
T {l 8u w 10u: 10 uA with NS near 0.44 V} 170 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 200 0 0 {name=R1 w=0.5e-6 l=87e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 170 0 1 {name=l5 lab=NS}
C {lab_pin.sym} 100 230 0 1 {name=l6 lab=VSS}
T {44 kohm: rppd, small tempco and 10% spread} 140 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -300 0 0 {name=M0 l=8u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 -300 0 0 {name=l7 lab=G}
C {lab_pin.sym} 120 -330 0 1 {name=l8 lab=VDD}
C {lab_pin.sym} 120 -270 0 1 {name=l9 lab=NREF}
C {lab_pin.sym} 120 -300 0 1 {name=l10 lab=VDD}
T {one unit of 10 uA} 170 -320 0 0 0.2 0.2 {}
T {The follower holds the M0 gate 0.2 to 0.3 V below NREF, so M1 and M0 both stay saturated at 1.08 V.} 400 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -300 0 0 {name=M2 l=1u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -300 0 0 {name=l11 lab=NFB}
C {lab_pin.sym} 420 -330 0 1 {name=l12 lab=VDD}
C {lab_pin.sym} 420 -270 0 1 {name=l13 lab=G}
C {lab_pin.sym} 420 -300 0 1 {name=l14 lab=VSS}
T {l 1u w 80u: weak inversion} 470 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 400 -100 0 0 {name=R2 w=0.5e-6 l=40e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -130 0 1 {name=l15 lab=G}
C {lab_pin.sym} 400 -70 0 1 {name=l16 lab=VSS}
T {follower bias 3 to 10 uA} 440 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 -300 0 0 {name=R3 w=1e-6 l=20e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -330 0 1 {name=l17 lab=NREF}
C {lab_pin.sym} 700 -270 0 1 {name=l18 lab=NZ}
T {5 kohm zero} 740 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 -150 0 0 {name=C1 model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 -180 0 1 {name=l19 lab=NZ}
C {lab_pin.sym} 700 -120 0 1 {name=l20 lab=VSS}
T {3.7 pF: NREF dominant pole, 68 deg margin} 740 -160 0 0 0.2 0.2 {}
T {MIM rather than MOS: a thin-oxide cap on NREF leaks about 0.1 uA and added 3% to the supply sensitivity.} 700 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1000 -300 0 0 {name=R4 w=0.5e-6 l=20e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -330 0 1 {name=l21 lab=G}
C {lab_pin.sym} 1000 -270 0 1 {name=l22 lab=GO}
T {keeps 36 pF of output gates off the follower} 1040 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=M3 l=8u w=256u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -300 0 0 {name=l23 lab=GO}
C {lab_pin.sym} 1220 -330 0 1 {name=l24 lab=VDD}
C {lab_pin.sym} 1220 -270 0 1 {name=l25 lab=IB_OTA}
C {lab_pin.sym} 1220 -300 0 1 {name=l26 lab=VDD}
T {four units: 40 uA} 1270 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -300 0 0 {name=M4 l=8u w=320u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -300 0 0 {name=l27 lab=GO}
C {lab_pin.sym} 1620 -330 0 1 {name=l28 lab=VDD}
C {lab_pin.sym} 1620 -270 0 1 {name=l29 lab=IB_BUF}
C {lab_pin.sym} 1620 -300 0 1 {name=l30 lab=VDD}
T {five units: 50 uA} 1670 -320 0 0 0.2 0.2 {}
T {l 8u on the mirror keeps each output within 2% from 1.08 to 1.32 V.} 1200 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 -100 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1200 -130 0 1 {name=l31 lab=IB_OTA}
C {lab_pin.sym} 1200 -70 0 1 {name=l32 lab=VSS}
T {wire load} 1240 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 -100 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1600 -130 0 1 {name=l33 lab=IB_BUF}
C {lab_pin.sym} 1600 -70 0 1 {name=l34 lab=VSS}
T {wire load} 1640 -110 0 0 0.2 0.2 {}
