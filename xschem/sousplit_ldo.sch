v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -440 0 0 {name=p1 lab=VDD}
C {ipin.sym} 440 -200 0 1 {name=p2 lab=VREF}
C {ipin.sym} -340 -90 0 0 {name=p3 lab=IB_OTA}
C {ipin.sym} -300 -180 0 0 {name=p4 lab=VFB}
C {opin.sym} 260 0 0 0 {name=p5 lab=VREF_F}
C {opin.sym} 1100 -140 0 0 {name=p6 lab=VREG}
C {iopin.sym} -400 60 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -140 -330 0 1 {name=M3 l=2u w=100u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 -330 0 0 {name=M4 l=2u w=100u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
N -160 -330 -160 -360 {lab=VDD}
N -160 -360 -160 -440 {lab=VDD}
N 160 -330 160 -360 {lab=VDD}
N 160 -360 160 -440 {lab=VDD}
N -120 -330 0 -330 {lab=MIRROR}
N 0 -330 120 -330 {lab=MIRROR}
N -120 -330 -120 -270 {lab=MIRROR}
N -120 -270 -160 -270 {lab=MIRROR}
N -160 -300 -160 -270 {lab=MIRROR}
N -160 -270 -160 -210 {lab=MIRROR}
C {lab_pin.sym} -160 -270 0 0 {name=l1 sig_type=std_logic lab=MIRROR}
T {100u/2u: strong inversion,
gm 0.3 of the pair's
for VREG noise} -420 -370 0 0 0.2 0.2 {}
T {matches M3} 240 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -180 -180 0 0 {name=M1 l=0.45u w=800u ng=80 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 180 -180 0 1 {name=M2 l=0.45u w=800u ng=80 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -160 -180 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 160 -180 0 0 {name=l3 sig_type=std_logic lab=VSS}
N -300 -180 -200 -180 {lab=VFB}
T {thick oxide 800u/0.45u: weak
inversion for noise, its Vth
holds the tail near 0.16 V
at ss_cold} -440 -270 0 0 0.2 0.2 {}
T {matches M1} 240 -220 0 0 0.2 0.2 {}
N -160 -150 -160 -110 {lab=TAIL}
N -160 -110 0 -110 {lab=TAIL}
N 0 -110 160 -110 {lab=TAIL}
N 160 -110 160 -150 {lab=TAIL}
C {lab_pin.sym} 0 -110 0 1 {name=l4 sig_type=std_logic lab=TAIL}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -40 0 0 {name=M6 l=1u w=144u ng=36 m=1 model=sg13_lv_nmos spiceprefix=X}
N 0 -110 0 -70 {lab=TAIL}
N 0 -40 0 -10 {lab=VSS}
N 0 -10 0 60 {lab=VSS}
T {9x M5: 340 uA tail,
LDO at 0.4 mA with M5} 60 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 -40 0 1 {name=M5 l=1u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N -200 -40 -120 -40 {lab=IB_OTA}
N -120 -40 -40 -40 {lab=IB_OTA}
N -120 -40 -120 -90 {lab=IB_OTA}
N -120 -90 -240 -90 {lab=IB_OTA}
N -340 -90 -240 -90 {lab=IB_OTA}
N -240 -90 -240 -70 {lab=IB_OTA}
N -240 -40 -240 -10 {lab=VSS}
N -240 -10 -240 60 {lab=VSS}
T {takes IB_OTA, wide for a low
tail Vdsat, L 1u for mirror
accuracy} -460 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 360 -150 0 0 {name=R1 w=0.5e-6 l=32e-6 model=rhigh body=VSS spiceprefix=X b=3 m=1}
N 440 -200 360 -200 {lab=VREF}
N 360 -200 360 -180 {lab=VREF}
N 360 -120 360 -100 {lab=VREF_F}
N 360 -100 220 -100 {lab=VREF_F}
N 220 -100 220 -180 {lab=VREF_F}
N 220 -180 200 -180 {lab=VREF_F}
C {sg13g2_pr/cap_cmim.sym} 360 -40 0 0 {name=C1 model=cap_cmim w=75e-6 l=75e-6 m=6 spiceprefix=X}
N 360 -100 360 -70 {lab=VREF_F}
N 360 -10 360 60 {lab=VSS}
N 220 -100 220 0 {lab=VREF_F}
N 220 0 260 0 {lab=VREF_F}
T {rhigh 425 kohm: corner 11 kHz tt,
19 kHz ff_hot} 520 -165 0 0 0.2 0.2 {}
T {6 x 75u MIM, 51 pF: 7 kHz,
no gate leakage into R1} 470 -50 0 0 0.2 0.2 {}
N 160 -300 160 -260 {lab=GATE}
N 160 -260 160 -210 {lab=GATE}
C {lab_pin.sym} 160 -260 0 1 {name=l5 sig_type=std_logic lab=GATE}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -260 0 0 {name=M7 l=0.2u w=4500u ng=450 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 640 -290 2 1 {name=C2 model=cap_cmim w=75e-6 l=75e-6 m=28 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 640 -380 2 1 {name=R2 w=1.5e-6 l=2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 160 -260 640 -260 {lab=GATE}
N 640 -260 860 -260 {lab=GATE}
N 900 -260 900 -290 {lab=VDD}
N 900 -290 900 -440 {lab=VDD}
N 640 -410 640 -440 {lab=VDD}
N 640 -350 640 -320 {lab=LEAD}
C {lab_pin.sym} 640 -335 0 0 {name=l6 sig_type=std_logic lab=LEAD}
T {390 ohm: sets OTA gain near
crossover, scaled to the pair gm} 420 -425 0 0 0.2 0.2 {}
T {28 x 75u MIM, 238 pF: lead zero
below light-load crossover} 420 -330 0 0 0.2 0.2 {}
T {4500u/0.2u: gm/gds for supply
rejection, small Cgd for
the 1 ns step} 1000 -300 0 0 0.2 0.2 {}
N 900 -230 900 -140 {lab=VREG}
N 900 -140 1100 -140 {lab=VREG}
N 900 -140 900 -60 {lab=VREG}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 -60 0 0 {name=M9 l=10u w=8000u ng=800 m=1 model=sg13_lv_nmos spiceprefix=X}
N 900 -60 940 -60 {lab=VREG}
N 980 -90 980 -60 {lab=VSS}
N 980 -60 980 -30 {lab=VSS}
N 980 -30 980 60 {lab=VSS}
T {1 nF: supply and enable
steps, L 10u} 1060 -70 0 0 0.2 0.2 {}
T {wire estimates} 1260 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 -20 0 0 {name=C10 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1300 -50 0 0 {name=l7 sig_type=std_logic lab=GATE}
N 1300 10 1300 60 {lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1430 -20 0 0 {name=C11 model=cparasitic C=100f spiceprefix=X}
C {lab_pin.sym} 1430 -50 0 0 {name=l8 sig_type=std_logic lab=VREG}
N 1430 10 1430 60 {lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1560 -20 0 0 {name=C12 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1560 -50 0 0 {name=l9 sig_type=std_logic lab=VREF_F}
N 1560 10 1560 60 {lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1690 -20 0 0 {name=C13 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1690 -50 0 0 {name=l10 sig_type=std_logic lab=MIRROR}
N 1690 10 1690 60 {lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1820 -20 0 0 {name=C14 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1820 -50 0 0 {name=l11 sig_type=std_logic lab=TAIL}
N 1820 10 1820 60 {lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1950 -20 0 0 {name=C15 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1950 -50 0 0 {name=l12 sig_type=std_logic lab=LEAD}
N 1950 10 1950 60 {lab=VSS}
N -400 -440 -160 -440 {lab=VDD}
N -160 -440 160 -440 {lab=VDD}
N 160 -440 640 -440 {lab=VDD}
N 640 -440 900 -440 {lab=VDD}
N -400 60 -240 60 {lab=VSS}
N -240 60 0 60 {lab=VSS}
N 0 60 360 60 {lab=VSS}
N 360 60 980 60 {lab=VSS}
N 980 60 1300 60 {lab=VSS}
N 1300 60 1430 60 {lab=VSS}
N 1430 60 1560 60 {lab=VSS}
N 1560 60 1690 60 {lab=VSS}
N 1690 60 1820 60 {lab=VSS}
N 1820 60 1950 60 {lab=VSS}
