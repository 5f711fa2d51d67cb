v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=VREF}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=IB_OTA}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=VFB}
C {opin.sym} -400 -140 0 0 {name=p5 lab=VREF_F}
C {opin.sym} -400 -100 0 0 {name=p6 lab=VREG}
C {iopin.sym} -400 -60 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/rhigh.sym} 0 -600 0 0 {name=R1 w=0.5e-6 l=32e-6 model=rhigh body=VSS spiceprefix=X b=3 m=1}
C {lab_pin.sym} 0 -630 0 1 {name=l1 lab=VREF}
C {lab_pin.sym} 0 -570 0 1 {name=l2 lab=VREF_F}
T {rhigh 425 kohm: corner 11 kHz tt, 19 kHz ff_hot} 40 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 -600 0 0 {name=C1 model=cap_cmim w=75e-6 l=75e-6 m=6 spiceprefix=X}
C {lab_pin.sym} 300 -630 0 1 {name=l3 lab=VREF_F}
C {lab_pin.sym} 300 -570 0 1 {name=l4 lab=VSS}
T {6 x 75u MIM, 51 pF: 7 kHz, no gate leakage into R1} 340 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M5 l=1u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l5 lab=IB_OTA}
C {lab_pin.sym} 20 0 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 20 -30 0 1 {name=l7 lab=IB_OTA}
C {lab_pin.sym} 20 30 0 1 {name=l8 lab=VSS}
T {takes IB_OTA, wide for a low tail Vdsat, L 1u for mirror accuracy} 40 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M6 l=1u w=144u ng=36 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l9 lab=IB_OTA}
C {lab_pin.sym} 320 0 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 320 -30 0 1 {name=l11 lab=TAIL}
C {lab_pin.sym} 320 30 0 1 {name=l12 lab=VSS}
T {9x M5: 340 uA tail, LDO at 0.4 mA with M5} 340 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -200 0 0 {name=M1 l=0.45u w=800u ng=80 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l13 lab=VFB}
C {lab_pin.sym} 20 -200 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 20 -230 0 1 {name=l15 lab=MIRROR}
C {lab_pin.sym} 20 -170 0 1 {name=l16 lab=TAIL}
T {thick oxide 800u/0.45u: weak inversion for noise, its Vth holds the tail near 0.16 V at ss_cold} 40 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -200 0 0 {name=M2 l=0.45u w=800u ng=80 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -200 0 0 {name=l17 lab=VREF_F}
C {lab_pin.sym} 320 -200 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 320 -230 0 1 {name=l19 lab=GATE}
C {lab_pin.sym} 320 -170 0 1 {name=l20 lab=TAIL}
T {matches M1} 340 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=M3 l=2u w=100u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -400 0 0 {name=l21 lab=MIRROR}
C {lab_pin.sym} 20 -400 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} 20 -430 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 20 -370 0 1 {name=l24 lab=MIRROR}
T {100u/2u: strong inversion, gm 0.3 of the pair's for VREG noise} 40 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -400 0 0 {name=M4 l=2u w=100u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -400 0 0 {name=l25 lab=MIRROR}
C {lab_pin.sym} 320 -400 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} 320 -430 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 320 -370 0 1 {name=l28 lab=GATE}
T {matches M3} 340 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 -400 0 0 {name=R2 w=1.5e-6 l=2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -430 0 1 {name=l29 lab=LEAD}
C {lab_pin.sym} 600 -370 0 1 {name=l30 lab=VDD}
T {390 ohm: sets OTA gain near crossover, scaled to the pair gm} 640 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 -400 0 0 {name=C2 model=cap_cmim w=75e-6 l=75e-6 m=28 spiceprefix=X}
C {lab_pin.sym} 900 -430 0 1 {name=l31 lab=GATE}
C {lab_pin.sym} 900 -370 0 1 {name=l32 lab=LEAD}
T {28 x 75u MIM, 238 pF: lead zero below light-load crossover} 940 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=M7 l=0.2u w=4500u ng=450 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -200 0 0 {name=l35 lab=GATE}
C {lab_pin.sym} 620 -200 0 1 {name=l36 lab=VDD}
C {lab_pin.sym} 620 -230 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 620 -170 0 1 {name=l38 lab=VREG}
T {4500u/0.2u: gm/gds for supply rejection, small Cgd for the 1 ns step} 640 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -200 0 0 {name=M9 l=10u w=8000u ng=800 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 -200 0 0 {name=l39 lab=VREG}
C {lab_pin.sym} 920 -200 0 1 {name=l40 lab=VSS}
C {lab_pin.sym} 920 -230 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 920 -170 0 1 {name=l42 lab=VSS}
T {1 nF: supply and enable steps, L 10u} 940 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 0 0 0 {name=C10 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 1 {name=l43 lab=GATE}
C {lab_pin.sym} 1200 30 0 1 {name=l44 lab=VSS}
T {wire estimate} 1240 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1350 0 0 0 {name=C11 model=cparasitic C=100f spiceprefix=X}
C {lab_pin.sym} 1350 -30 0 1 {name=l45 lab=VREG}
C {lab_pin.sym} 1350 30 0 1 {name=l46 lab=VSS}
T {wire estimate} 1390 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 0 0 0 {name=C12 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 1 {name=l47 lab=VREF_F}
C {lab_pin.sym} 1500 30 0 1 {name=l48 lab=VSS}
T {wire estimate} 1540 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1650 0 0 0 {name=C13 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1650 -30 0 1 {name=l49 lab=MIRROR}
C {lab_pin.sym} 1650 30 0 1 {name=l50 lab=VSS}
T {wire estimate} 1690 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 0 0 0 {name=C14 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 1 {name=l51 lab=TAIL}
C {lab_pin.sym} 1800 30 0 1 {name=l52 lab=VSS}
T {wire estimate} 1840 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1950 0 0 0 {name=C15 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1950 -30 0 1 {name=l53 lab=LEAD}
C {lab_pin.sym} 1950 30 0 1 {name=l54 lab=VSS}
T {wire estimate} 1990 -10 0 0 0.2 0.2 {}
