v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sousplit bias} -300 -560 0 0 0.4 0.4 {}
C {iopin.sym} -300 -440 0 0 {name=p1 lab=VDD}
C {ipin.sym} -100 -170 0 0 {name=p2 lab=VREF}
C {opin.sym} 860 -200 0 0 {name=p3 lab=IB_OTA}
C {opin.sym} 1080 -200 0 0 {name=p4 lab=IB_BUF}
C {iopin.sym} -300 100 0 0 {name=p5 lab=VSS}
C {opin.sym} 260 -250 0 0 {name=p6 lab=NREF}
C {ipin.sym} 380 -360 0 0 {name=p7 lab=NFB}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 -360 0 1 {name=M0 l=8u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 -360 20 -390 {lab=VDD}
N 20 -390 20 -440 {lab=VDD}
T {one unit of 10 uA} -220 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -170 0 0 {name=M1 l=8u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -170 0 1 {name=l1 sig_type=std_logic lab=VSS}
N -100 -170 -20 -170 {lab=VREF}
N 20 -330 20 -250 {lab=NREF}
N 20 -250 20 -200 {lab=NREF}
T {l 8u w 10u: 10 uA with
NS near 0.44 V} -240 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 20 10 0 1 {name=R1 w=0.5e-6 l=87e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 20 -140 20 -20 {lab=NS}
C {lab_pin.sym} 20 -80 0 0 {name=l2 sig_type=std_logic lab=NS}
N 20 40 20 100 {lab=VSS}
T {44 kohm: rppd, small
tempco and 10% spread} -260 -60 0 0 0.2 0.2 {}
N 20 -250 180 -250 {lab=NREF}
N 180 -250 260 -250 {lab=NREF}
C {sg13g2_pr/rppd.sym} 180 -190 0 0 {name=R3 w=1e-6 l=20e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 180 -250 180 -220 {lab=NREF}
C {sg13g2_pr/cap_cmim.sym} 180 -100 0 0 {name=C1 model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
N 180 -160 180 -130 {lab=NZ}
C {lab_pin.sym} 180 -145 0 0 {name=l3 sig_type=std_logic lab=NZ}
N 180 -70 180 100 {lab=VSS}
T {5 kohm zero} 320 -205 0 0 0.2 0.2 {}
T {3.7 pF: NREF dominant pole,
68 deg margin} 290 -110 0 0 0.2 0.2 {}
T {MIM rather than MOS: a thin-oxide cap on NREF leaks about 0.1 uA
and added 3% to the supply sensitivity.} 60 130 0 0 0.2 0.2 {}
T {NREF and NFB break the follower loop for its loop-gain bench.
The level above must join them.} 60 -560 0 0 0.2 0.2 {}
T {The follower holds the M0 gate 0.2 to 0.3 V below NREF,
so M1 and M0 both stay saturated at 1.08 V.} 60 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -360 0 0 {name=M2 l=1u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
N 520 -390 520 -440 {lab=VDD}
C {lab_pin.sym} 520 -360 0 1 {name=l4 sig_type=std_logic lab=VSS}
N 380 -360 480 -360 {lab=NFB}
T {l 1u w 80u:
weak inversion} 580 -430 0 0 0.2 0.2 {}
N 520 -330 520 -290 {lab=G}
N 520 -290 80 -290 {lab=G}
N 80 -290 80 -360 {lab=G}
N 80 -360 60 -360 {lab=G}
C {lab_pin.sym} 520 -290 0 0 {name=l5 sig_type=std_logic lab=G}
C {sg13g2_pr/rhigh.sym} 520 -60 0 1 {name=R2 w=0.5e-6 l=40e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 520 -290 520 -90 {lab=G}
N 520 -30 520 100 {lab=VSS}
T {follower bias
3 to 10 uA} 540 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 630 -290 3 0 {name=R4 w=0.5e-6 l=20e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 520 -290 600 -290 {lab=G}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 -360 0 0 {name=M3 l=8u w=256u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -360 0 0 {name=M4 l=8u w=288u ng=36 m=1 model=sg13_lv_pmos spiceprefix=X}
N 660 -290 700 -290 {lab=GO}
N 700 -290 700 -360 {lab=GO}
N 700 -360 720 -360 {lab=GO}
C {lab_pin.sym} 700 -290 0 1 {name=l6 sig_type=std_logic lab=GO}
C {lab_pin.sym} 940 -360 0 0 {name=l7 sig_type=std_logic lab=GO}
T {keeps 36 pF of output
gates off the follower} 340 -240 0 0 0.2 0.2 {}
T {l 8u on the mirror keeps each output within 2% from 1.08 to 1.32 V.} 720 -480 0 0 0.2 0.2 {}
N 760 -360 760 -390 {lab=VDD}
N 760 -390 760 -440 {lab=VDD}
N 760 -330 760 -200 {lab=IB_OTA}
N 760 -200 860 -200 {lab=IB_OTA}
C {sg13g2_pr/cap_cpara.sym} 760 -140 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
N 760 -200 760 -170 {lab=IB_OTA}
C {lab_pin.sym} 760 -110 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {four units: 40 uA} 780 -420 0 0 0.2 0.2 {}
T {wire load} 780 -100 0 0 0.2 0.2 {}
N 980 -360 980 -390 {lab=VDD}
N 980 -390 980 -440 {lab=VDD}
N 980 -330 980 -200 {lab=IB_BUF}
N 980 -200 1080 -200 {lab=IB_BUF}
C {sg13g2_pr/cap_cpara.sym} 980 -140 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
N 980 -200 980 -170 {lab=IB_BUF}
C {lab_pin.sym} 980 -110 0 0 {name=l9 sig_type=std_logic lab=VSS}
T {4.5 units: 45 uA, power margin} 1000 -420 0 0 0.2 0.2 {}
T {wire load} 1000 -100 0 0 0.2 0.2 {}
N -300 -440 20 -440 {lab=VDD}
N 20 -440 520 -440 {lab=VDD}
N 520 -440 760 -440 {lab=VDD}
N 760 -440 980 -440 {lab=VDD}
N -300 100 20 100 {lab=VSS}
N 20 100 180 100 {lab=VSS}
N 180 100 520 100 {lab=VSS}
