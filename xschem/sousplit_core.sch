v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sousplit core} -1760 -1260 0 0 0.4 0.4 {}
C {iopin.sym} -1760 -1160 0 0 {name=p900 lab=VREG}
C {iopin.sym} -1400 180 0 0 {name=p901 lab=VSS}
C {iopin.sym} -160 -980 0 0 {name=p902 lab=DP}
C {iopin.sym} 160 -980 0 1 {name=p903 lab=DN}
C {iopin.sym} -1760 -1040 0 0 {name=p904 lab=GP}
C {iopin.sym} 1760 -1020 0 1 {name=p905 lab=GN}
C {ipin.sym} -1300 -100 0 0 {name=p906 lab=EN}
C {ipin.sym} -720 -100 0 0 {name=p907 lab=RANGE}
C {ipin.sym} -1760 -860 0 0 {name=p908 lab=VTUNE}
T {Pair M1, M2: 12 RF instances of one 5u finger per side, gm near 20 mS at tt.
5u fingers need a third of the instances of 2u ones for about 25% more gate loss.} -560 -1150 0 0 0.2 0.2 {}
N -1760 -1040 -1600 -1040 {lab=GP}
N -1600 -1040 40 -1040 {lab=GP}
N 40 -1040 40 -700 {lab=GP}
N 1760 -1020 1600 -1020 {lab=GN}
N 1600 -1020 -40 -1020 {lab=GN}
N -40 -1020 -40 -700 {lab=GN}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} -140 -700 0 1 {name=M1[11:0] l=0.13u w=5u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 140 -700 0 0 {name=M2[11:0] l=0.13u w=5u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
N -40 -700 -120 -700 {lab=GN}
N 40 -700 120 -700 {lab=GP}
C {lab_pin.sym} -160 -700 0 0 {name=l1 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 160 -700 0 1 {name=l2 sig_type=std_logic lab=VSS}
T {as M1} 260 -760 0 0 0.2 0.2 {}
N -160 -670 -160 -620 {lab=CS}
N -160 -620 0 -620 {lab=CS}
N 0 -620 160 -620 {lab=CS}
N 160 -620 160 -670 {lab=CS}
C {lab_pin.sym} 0 -620 0 1 {name=l3 sig_type=std_logic lab=CS}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -530 0 0 {name=M3 l=0.13u w=48u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
N 0 -620 0 -600 {lab=CS}
N 0 -600 0 -560 {lab=CS}
C {lab_pin.sym} -40 -530 0 0 {name=l4 sig_type=std_logic lab=EN_ON}
N 0 -530 0 -500 {lab=VSS}
C {lab_pin.sym} 0 -500 0 1 {name=l5 sig_type=std_logic lab=VSS}
T {enable 48u in triode: CS near 0.2 V,
pair near Vgs = 0.7 V,
total power 11.5 mW at tt} 100 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -260 -540 0 0 {name=C1 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
N 0 -600 -260 -600 {lab=CS}
N -260 -600 -260 -570 {lab=CS}
C {lab_pin.sym} -260 -510 0 0 {name=l6 sig_type=std_logic lab=VSS}
T {1 pF bypass:
CS quiet at 2f0} -390 -670 0 0 0.2 0.2 {}
N -160 -980 -160 -900 {lab=DP}
N -160 -900 -160 -730 {lab=DP}
N -160 -900 -420 -900 {lab=DP}
N -420 -900 -840 -900 {lab=DP}
N -840 -900 -1260 -900 {lab=DP}
C {sg13g2_pr/cap_cmim.sym} -420 -800 0 0 {name=C4 model=cap_cmim w=11u l=11u m=1 spiceprefix=X}
N -420 -900 -420 -830 {lab=DP}
N -420 -770 -420 -460 {lab=BA}
N -420 -460 -420 -310 {lab=BA}
N -420 -460 0 -460 {lab=BA}
C {lab_pin.sym} -420 -600 0 0 {name=l7 sig_type=std_logic lab=BA}
C {sg13g2_pr/rhigh.sym} -420 -280 0 1 {name=R3 w=0.5u l=7u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -420 -250 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -840 -800 0 0 {name=C31 model=cap_cmim w=21u l=21u m=1 spiceprefix=X}
N -840 -900 -840 -830 {lab=DP}
N -840 -770 -840 -700 {lab=VGP1}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} -760 -700 0 0 {name=M30[5:0] l=0.15u w=4.5u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
N -740 -730 -740 -750 {lab=VTS}
C {lab_pin.sym} -740 -750 0 1 {name=l9 sig_type=std_logic lab=VTS}
N -740 -670 -740 -650 {lab=VTS}
C {lab_pin.sym} -740 -650 0 1 {name=l10 sig_type=std_logic lab=VTS}
C {lab_pin.sym} -740 -700 0 1 {name=l11 sig_type=std_logic lab=VSS}
N -840 -700 -780 -700 {lab=VGP1}
C {lab_pin.sym} -840 -700 0 0 {name=l12 sig_type=std_logic lab=VGP1}
C {sg13g2_pr/rppd.sym} -840 -630 0 1 {name=R14 w=0.5u l=1.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
N -840 -700 -840 -660 {lab=VGP1}
C {lab_pin.sym} -840 -600 0 0 {name=l13 sig_type=std_logic lab=VB1}
C {sg13g2_pr/cap_cmim.sym} -1260 -800 0 0 {name=C41 model=cap_cmim w=21u l=21u m=1 spiceprefix=X}
N -1260 -900 -1260 -830 {lab=DP}
N -1260 -770 -1260 -700 {lab=VGP2}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} -1180 -700 0 0 {name=M40[5:0] l=0.15u w=4.5u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
N -1160 -730 -1160 -750 {lab=VTS}
C {lab_pin.sym} -1160 -750 0 1 {name=l14 sig_type=std_logic lab=VTS}
N -1160 -670 -1160 -650 {lab=VTS}
C {lab_pin.sym} -1160 -650 0 1 {name=l15 sig_type=std_logic lab=VTS}
C {lab_pin.sym} -1160 -700 0 1 {name=l16 sig_type=std_logic lab=VSS}
N -1260 -700 -1200 -700 {lab=VGP2}
C {lab_pin.sym} -1260 -700 0 0 {name=l17 sig_type=std_logic lab=VGP2}
C {sg13g2_pr/rppd.sym} -1260 -520 0 1 {name=R17 w=0.5u l=1.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
N -1260 -700 -1260 -550 {lab=VGP2}
C {lab_pin.sym} -1260 -490 0 0 {name=l18 sig_type=std_logic lab=VB2}
N -1600 -1040 -1600 -700 {lab=GP}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} -1520 -700 0 0 {name=M20[6:0] l=0.15u w=3u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
N -1500 -730 -1500 -750 {lab=VTUNE}
C {lab_pin.sym} -1500 -750 0 1 {name=l19 sig_type=std_logic lab=VTUNE}
N -1500 -670 -1500 -650 {lab=VTUNE}
C {lab_pin.sym} -1500 -650 0 1 {name=l20 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} -1500 -700 0 1 {name=l21 sig_type=std_logic lab=VSS}
N -1600 -700 -1540 -700 {lab=GP}
N 160 -980 160 -900 {lab=DN}
N 160 -900 160 -730 {lab=DN}
N 160 -900 420 -900 {lab=DN}
N 420 -900 840 -900 {lab=DN}
N 840 -900 1260 -900 {lab=DN}
C {sg13g2_pr/cap_cmim.sym} 420 -800 0 1 {name=C5 model=cap_cmim w=11u l=11u m=1 spiceprefix=X}
N 420 -900 420 -830 {lab=DN}
N 420 -770 420 -340 {lab=BB}
N 420 -340 420 -310 {lab=BB}
N 420 -340 0 -340 {lab=BB}
C {lab_pin.sym} 420 -600 0 1 {name=l22 sig_type=std_logic lab=BB}
C {sg13g2_pr/rhigh.sym} 420 -280 0 0 {name=R4 w=0.5u l=7u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 -250 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 840 -800 0 1 {name=C32 model=cap_cmim w=21u l=21u m=1 spiceprefix=X}
N 840 -900 840 -830 {lab=DN}
N 840 -770 840 -700 {lab=VGN1}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 760 -700 0 1 {name=M31[5:0] l=0.15u w=4.5u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
N 740 -730 740 -750 {lab=VTS}
C {lab_pin.sym} 740 -750 0 0 {name=l24 sig_type=std_logic lab=VTS}
N 740 -670 740 -650 {lab=VTS}
C {lab_pin.sym} 740 -650 0 0 {name=l25 sig_type=std_logic lab=VTS}
C {lab_pin.sym} 740 -700 0 0 {name=l26 sig_type=std_logic lab=VSS}
N 840 -700 780 -700 {lab=VGN1}
C {lab_pin.sym} 840 -700 0 1 {name=l27 sig_type=std_logic lab=VGN1}
C {sg13g2_pr/rppd.sym} 840 -630 0 0 {name=R15 w=0.5u l=1.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 840 -700 840 -660 {lab=VGN1}
C {lab_pin.sym} 840 -600 0 1 {name=l28 sig_type=std_logic lab=VB1}
C {sg13g2_pr/cap_cmim.sym} 1260 -800 0 1 {name=C42 model=cap_cmim w=21u l=21u m=1 spiceprefix=X}
N 1260 -900 1260 -830 {lab=DN}
N 1260 -770 1260 -700 {lab=VGN2}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1180 -700 0 1 {name=M41[5:0] l=0.15u w=4.5u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
N 1160 -730 1160 -750 {lab=VTS}
C {lab_pin.sym} 1160 -750 0 0 {name=l29 sig_type=std_logic lab=VTS}
N 1160 -670 1160 -650 {lab=VTS}
C {lab_pin.sym} 1160 -650 0 0 {name=l30 sig_type=std_logic lab=VTS}
C {lab_pin.sym} 1160 -700 0 0 {name=l31 sig_type=std_logic lab=VSS}
N 1260 -700 1200 -700 {lab=VGN2}
C {lab_pin.sym} 1260 -700 0 1 {name=l32 sig_type=std_logic lab=VGN2}
C {sg13g2_pr/rppd.sym} 1260 -520 0 0 {name=R18 w=0.5u l=1.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1260 -700 1260 -550 {lab=VGN2}
C {lab_pin.sym} 1260 -490 0 1 {name=l33 sig_type=std_logic lab=VB2}
N 1600 -1020 1600 -700 {lab=GN}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1520 -700 0 1 {name=M21[6:0] l=0.15u w=3u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
N 1500 -730 1500 -750 {lab=VTUNE}
C {lab_pin.sym} 1500 -750 0 0 {name=l34 sig_type=std_logic lab=VTUNE}
N 1500 -670 1500 -650 {lab=VTUNE}
C {lab_pin.sym} 1500 -650 0 0 {name=l35 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 1500 -700 0 0 {name=l36 sig_type=std_logic lab=VSS}
N 1600 -700 1540 -700 {lab=GN}
T {C4: bank 180 fF,
range step near 1.1 GHz} -640 -980 0 0 0.2 0.2 {}
T {R3: 20 kOhm, switch
source and drain at VSS} -390 -230 0 0 0.2 0.2 {}
T {C31: 650 fF coupling, the group
keeps over 0.9 of the tap swing} -820 -560 0 0 0.2 0.2 {}
T {R14: 1 kOhm gate bias, noise
through Kvco and Q budget} -820 -520 0 0 0.2 0.2 {}
T {M30: 6 RF fingers of 4.5u x 0.15u per side, gates at
0.87 V, source and drain on VTS: step near VTUNE 0.8 V} -820 -480 0 0 0.2 0.2 {}
T {C41, R17: as the T1 group. M40: as the T1 group,
gates at 0.70 V: step near VTUNE 0.6 V} -1240 -440 0 0 0.2 0.2 {}
T {M20: 7 RF fingers of 3u per side on the gate ends, gates at VREG
through the coil: twice the tap swing spreads the step from
VTUNE 0.2 V to 0.7 V. L 0.15u in every group: more swing
per finger than 0.13u at about the same Q} -1600 -960 0 0 0.2 0.2 {}
T {C5: as C4. R4: as R3} 440 -210 0 0 0.2 0.2 {}
T {C32, R15, M31, C42, R18, M41, M21:
as the P side} 860 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} -20 -400 0 0 {name=M14[11:0] l=0.13u w=22u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
N 0 -460 0 -430 {lab=BA}
N 0 -370 0 -340 {lab=BB}
C {lab_pin.sym} -40 -400 0 0 {name=l37 sig_type=std_logic lab=RANGE_B}
C {lab_pin.sym} 0 -400 0 1 {name=l38 sig_type=std_logic lab=VSS}
T {M14: 12 RF instances of one 22u finger: Ron near
5 Ohm, on in range 0. The channel middle is a
differential ground, so wide fingers cost little.} 100 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -220 0 0 {name=M4 l=0.13u w=84u ng=42 m=1 model=sg13_lv_nmos spiceprefix=X}
N 0 -250 0 -270 {lab=VREG}
N -40 -220 -60 -220 {lab=VREG}
N -60 -220 -60 -270 {lab=VREG}
N -60 -270 0 -270 {lab=VREG}
C {lab_pin.sym} 0 -270 0 1 {name=l39 sig_type=std_logic lab=VREG}
C {lab_pin.sym} 0 -220 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -130 0 0 {name=M5 l=0.13u w=76u ng=38 m=1 model=sg13_lv_nmos spiceprefix=X}
N 0 -190 0 -160 {lab=REP}
C {lab_pin.sym} 0 -175 0 0 {name=l41 sig_type=std_logic lab=REP}
C {lab_pin.sym} -40 -130 0 0 {name=l42 sig_type=std_logic lab=REP_ON}
N 0 -130 0 -100 {lab=VSS}
C {lab_pin.sym} 0 -100 0 1 {name=l43 sig_type=std_logic lab=VSS}
T {replica 84u diode on VREG: 6.65 mA
with EN low. The drawn core draws 6.49
to 6.72 mA oscillating at the tuning
ends (tt, capacitance-only extraction).
Set a little above the middle to make up
the 0.7 pC that the core is short while
its oscillation builds. With wire
resistance: 5.79 mA against 5.48 mA
(core alone, 0.9 V, tt)} 100 -330 0 0 0.2 0.2 {}
T {76u: REP near 0.13 V} 100 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1200 -160 0 0 {name=M7 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1200 -40 0 0 {name=M6 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N -1180 -160 -1180 -190 {lab=VREG}
C {lab_pin.sym} -1180 -190 0 1 {name=l44 sig_type=std_logic lab=VREG}
N -1180 -40 -1180 -10 {lab=VSS}
C {lab_pin.sym} -1180 -10 0 1 {name=l45 sig_type=std_logic lab=VSS}
N -1180 -130 -1180 -100 {lab=EN_B}
N -1180 -100 -1180 -70 {lab=EN_B}
N -1220 -160 -1240 -160 {lab=EN}
N -1240 -160 -1240 -100 {lab=EN}
N -1240 -100 -1240 -40 {lab=EN}
N -1240 -40 -1220 -40 {lab=EN}
C {sg13g2_pr/sg13_lv_pmos.sym} -960 -160 0 0 {name=M9 l=0.13u w=24u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -960 -40 0 0 {name=M8 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N -940 -160 -940 -190 {lab=VREG}
C {lab_pin.sym} -940 -190 0 1 {name=l46 sig_type=std_logic lab=VREG}
N -940 -40 -940 -10 {lab=VSS}
C {lab_pin.sym} -940 -10 0 1 {name=l47 sig_type=std_logic lab=VSS}
N -940 -130 -940 -100 {lab=EN_ON}
N -940 -100 -940 -70 {lab=EN_ON}
N -980 -160 -1000 -160 {lab=EN_B}
N -1000 -160 -1000 -100 {lab=EN_B}
N -1000 -100 -1000 -40 {lab=EN_B}
N -1000 -40 -980 -40 {lab=EN_B}
N -1300 -100 -1240 -100 {lab=EN}
N -1180 -100 -1120 -100 {lab=EN_B}
N -1120 -100 -1000 -100 {lab=EN_B}
N -1120 -100 -1120 -50 {lab=EN_B}
C {lab_pin.sym} -1120 -50 0 1 {name=l48 sig_type=std_logic lab=EN_B}
N -940 -100 -880 -100 {lab=EN_ON}
C {lab_pin.sym} -880 -100 0 1 {name=l49 sig_type=std_logic lab=EN_ON}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -160 0 0 {name=M11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 -40 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -580 -160 -580 -190 {lab=VREG}
C {lab_pin.sym} -580 -190 0 1 {name=l50 sig_type=std_logic lab=VREG}
N -580 -40 -580 -10 {lab=VSS}
C {lab_pin.sym} -580 -10 0 1 {name=l51 sig_type=std_logic lab=VSS}
N -580 -130 -580 -100 {lab=RANGE_B}
N -580 -100 -580 -70 {lab=RANGE_B}
N -620 -160 -640 -160 {lab=RANGE}
N -640 -160 -640 -100 {lab=RANGE}
N -640 -100 -640 -40 {lab=RANGE}
N -640 -40 -620 -40 {lab=RANGE}
N -720 -100 -640 -100 {lab=RANGE}
N -580 -100 -520 -100 {lab=RANGE_B}
C {lab_pin.sym} -520 -100 0 1 {name=l52 sig_type=std_logic lab=RANGE_B}
C {sg13g2_pr/sg13_lv_pmos.sym} -340 -160 0 0 {name=M13 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -340 -40 0 0 {name=M12 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -320 -160 -320 -190 {lab=VREG}
C {lab_pin.sym} -320 -190 0 1 {name=l67 sig_type=std_logic lab=VREG}
N -320 -40 -320 -10 {lab=VSS}
C {lab_pin.sym} -320 -10 0 1 {name=l68 sig_type=std_logic lab=VSS}
N -320 -130 -320 -100 {lab=REP_ON}
N -320 -100 -320 -70 {lab=REP_ON}
N -360 -160 -380 -160 {lab=EN_ON}
N -380 -160 -380 -100 {lab=EN_ON}
N -380 -100 -380 -40 {lab=EN_ON}
N -380 -40 -360 -40 {lab=EN_ON}
N -420 -100 -380 -100 {lab=EN_ON}
C {lab_pin.sym} -420 -100 0 0 {name=l69 sig_type=std_logic lab=EN_ON}
N -320 -100 -260 -100 {lab=REP_ON}
C {lab_pin.sym} -260 -100 0 1 {name=l70 sig_type=std_logic lab=REP_ON}
T {M6, M7: EN inverter on VREG, 4u and 8u, sized with the driver so that M3 turns
on near EN's 50% point. M8, M9: enable driver, 8u and 24u: CS down to 0.35 V before
the kick has died (with 1u and 2u inverters CS took 753 ps at ss_cold).
M10, M11: RANGE inverter on VREG, M11 2u pulls RANGE_B up as fast as M10 pulls down.
M12, M13: replica release from EN_ON, 2u and 4u. M5 lets go about 0.13 ns after M3
turns on, so the core takes over the replica's current without the 0.25 ns dip that
M5 on EN_B left on VREG. M12's 0.3u channel slows the end of the release, which holds
range 0 at VTUNE 0.1 V within the tuning bench's settling test at ss_cold.} -1400 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1300 -300 0 0 {name=R10 w=0.5u l=2.2u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 -330 0 1 {name=l53 sig_type=std_logic lab=VREG}
C {sg13g2_pr/rhigh.sym} 1300 -180 0 0 {name=R11 w=0.5u l=12.5u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1300 -60 0 0 {name=R12 w=0.5u l=51.4u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 -30 0 1 {name=l54 sig_type=std_logic lab=VSS}
N 1300 -270 1300 -225 {lab=T1}
N 1300 -225 1300 -210 {lab=T1}
N 1300 -150 1300 -105 {lab=T2}
N 1300 -105 1300 -90 {lab=T2}
T {Ladder on VREG, 180 kOhm in all: 5 uA.
T1 at 0.967 of VREG (0.87 V), T2 at 0.778 of VREG (0.70 V)} 1400 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1100 -190 0 1 {name=R13 w=0.5u l=368u model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 1300 -225 1100 -225 {lab=T1}
N 1100 -225 1100 -220 {lab=T1}
C {lab_pin.sym} 1300 -225 0 1 {name=l55 sig_type=std_logic lab=T1}
C {sg13g2_pr/cap_cmim.sym} 1100 -100 0 0 {name=C30[2:0] model=cap_cmim w=29u l=29u m=1 spiceprefix=X}
N 1100 -160 1100 -130 {lab=VB1}
C {lab_pin.sym} 1100 -145 0 1 {name=l56 sig_type=std_logic lab=VB1}
C {lab_pin.sym} 1100 -70 0 1 {name=l57 sig_type=std_logic lab=VSS}
T {R13: 1 MOhm, with 3.7 pF the level carries
about 5 nV/sqrt(Hz) at 1 MHz} 760 -330 0 0 0.2 0.2 {}
T {C30: 3.7 pF MIM as three 29u units, the drawn
MIM stops at 30u. No gate leakage through the 1 MOhm.} 760 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2100 -70 0 0 {name=R16 w=0.5u l=368u model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 1300 -105 2100 -105 {lab=T2}
N 2100 -105 2100 -100 {lab=T2}
C {lab_pin.sym} 1300 -105 0 0 {name=l58 sig_type=std_logic lab=T2}
C {sg13g2_pr/cap_cmim.sym} 2100 20 0 0 {name=C40[2:0] model=cap_cmim w=29u l=29u m=1 spiceprefix=X}
N 2100 -40 2100 -10 {lab=VB2}
C {lab_pin.sym} 2100 -25 0 0 {name=l59 sig_type=std_logic lab=VB2}
C {lab_pin.sym} 2100 50 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {R16, C40: as the T1 filter} 2200 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 -560 0 0 {name=M15 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -590 0 1 {name=l61 sig_type=std_logic lab=VREG}
C {lab_pin.sym} 1660 -560 0 0 {name=l62 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 1700 -560 0 1 {name=l63 sig_type=std_logic lab=VSS}
N 1700 -530 1700 -490 {lab=VTS}
N 1700 -490 1860 -490 {lab=VTS}
C {lab_pin.sym} 1780 -490 0 1 {name=l64 sig_type=std_logic lab=VTS}
C {sg13g2_pr/rhigh.sym} 1700 -430 0 0 {name=R19 w=0.5u l=3.4u model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 1700 -490 1700 -460 {lab=VTS}
C {lab_pin.sym} 1700 -400 0 1 {name=l65 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1860 -430 0 0 {name=C50 model=cap_cmim w=29u l=29u m=1 spiceprefix=X}
N 1860 -490 1860 -460 {lab=VTS}
C {lab_pin.sym} 1860 -400 0 1 {name=l66 sig_type=std_logic lab=VSS}
T {M15: follower from VTUNE, 16u in 8 fingers against
its flicker noise. VTS sits one Vgs below VTUNE, so the
tap groups step about one threshold higher in VTUNE, and
the follower's threshold tracks the varactors' over the
corners. R19: 11 kOhm, up to 40 uA at VTUNE 1.0 V.
C50: 1.7 pF, the tap groups' common-mode return} 1940 -620 0 0 0.2 0.2 {}
