v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
bias.sch   nanoampere reference and shared pFET bias
----------------------------------------------------------------} -600 -400 0 0 0.35 0.35 {}
T {Threshold-referenced core} -200 -220 0 0 0.3 0.3 {}
T {IB = Vgs(M1) / R1, about 22 nA} -200 -190 0 0 0.18 0.18 {}
T {long pFETs of 4.8 um2, their mismatch} -270 -80 0 0 0.18 0.18 {}
T {moves Vgs(M1) only through its log} -270 -60 0 0 0.18 0.18 {}
T {as MP2} 300 -48 0 0 0.18 0.18 {}
T {follower, 8 um2, matched to M3} -270 100 0 0 0.18 0.18 {}
T {narrow and long, 2.25 um2,} 235 210 0 0 0.18 0.18 {}
T {Vgs 0.27 V falls with R1} 235 225 0 0 0.18 0.18 {}
T {over the corners} 235 240 0 0 0.18 0.18 {}
T {rhigh, 35 segments of 107.6 um, 12.3 MOhm} -300 215 0 0 0.18 0.18 {}
T {dominant pole at X,} 330 40 0 0 0.18 0.18 {}
T {holds X low on a ramp} 330 60 0 0 0.18 0.18 {}
T {keeps the pFETs off on a ramp} -330 40 0 0 0.18 0.18 {}
T {Shared pFET bias} 400 -220 0 0 0.3 0.3 {}
T {M3 and R2 repeat the M2 and R1} 400 -190 0 0 0.18 0.18 {}
T {branch, so IB reaches the one diode} 400 -170 0 0 0.18 0.18 {}
T {of the one-shot and the ladder} 400 -150 0 0 0.18 0.18 {}
T {with no mirror in between} 400 -130 0 0 0.18 0.18 {}
T {33 um2, sets 0.5 uA in} 580 -48 0 0 0.18 0.18 {}
T {the 7.5/4 charge sources} 580 -28 0 0 0.18 0.18 {}
T {as M2, 0.27 V on R2} 580 72 0 0 0.18 0.18 {}
T {swamps their offset} 580 92 0 0 0.18 0.18 {}
T {as R1} 450 150 0 0 0.18 0.18 {}
T {shorts R2 in start-up,} 700 44 0 0 0.18 0.18 {}
T {so M3 pulls PB down hard} 700 60 0 0 0.18 0.18 {}
T {and PB settles from below,} 700 76 0 0 0.18 0.18 {}
T {0.13 um, for low leakage} 700 92 0 0 0.18 0.18 {}
T {Start-up and ready flag} 800 -220 0 0 0.3 0.3 {}
T {an eighth of the core current,} 700 -160 0 0 0.18 0.18 {}
T {so CS outlasts the charge of CX} 700 -140 0 0 0.18 0.18 {}
T {0.2 pF, times the start pulse} 700 220 0 0 0.18 0.18 {}
T {off-state leak resets S} 900 200 0 0 0.18 0.18 {}
T {long devices limit the crowbar on slow S} 1000 230 0 0 0.18 0.18 {}
T {positive feedback, full core current into CS} 1100 -170 0 0 0.18 0.18 {}
T {pulls the mirror gate low} 1300 230 0 0 0.18 0.18 {}
T {minimum inverter, drives RDY} 1480 230 0 0 0.18 0.18 {}
T {Estimated wire loads} -200 330 0 0 0.3 0.3 {}
T {0.5 fF each} 650 420 0 0 0.18 0.18 {}
C {opin.sym} -600 -260 0 0 {name=p1 lab=PB}
C {opin.sym} -600 -220 0 0 {name=p2 lab=RDY}
C {iopin.sym} -600 -180 0 0 {name=p3 lab=VDDC}
C {iopin.sym} -600 -140 0 0 {name=p4 lab=VSS}
C {lab_pin.sym} -220 -100 0 0 {name=l1 sig_type=std_logic lab=VDDC}
C {lab_pin.sym} -220 260 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -40 -40 0 0 {name=MP2 l=8u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -40 0 0 {name=MP1 l=8u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 80 0 1 {name=M2 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 140 0 0 {name=M1 l=15u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rhigh.sym} -20 170 0 0 {name=R1 w=0.5e-6 l=107.6e-6 model=rhigh body=VSS spiceprefix=X b=34 m=1}
C {sg13g2_pr/cap_cmim.sym} 360 110 0 0 {name=CX model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -140 50 0 0 {name=CY model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -140 80 0 0 {name=l3 sig_type=std_logic lab=VDDC}
C {lab_pin.sym} -50 80 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -40 0 0 {name=MPD l=20u w=1.65u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 80 0 0 {name=M3 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 500 170 0 0 {name=R2 w=0.5e-6 l=107.6e-6 model=rhigh body=VSS spiceprefix=X b=34 m=1}
C {lab_pin.sym} 640 20 0 1 {name=l5 sig_type=std_logic lab=PB}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 170 0 1 {name=MstartR2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 530 80 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 170 0 1 {name=l7 sig_type=std_logic lab=SB}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -40 0 0 {name=MP4 l=16u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 840 170 0 0 {name=CS model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 140 0 0 {name=MLEAK l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -40 0 0 {name=l8 sig_type=std_logic lab=Y}
C {lab_pin.sym} 940 140 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -40 0 0 {name=MPI1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 140 0 0 {name=MNI1 l=4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 -40 0 0 {name=MPF1 l=4u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 60 0 0 {name=MPF2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -40 0 0 {name=l10 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1290 60 0 1 {name=l11 sig_type=std_logic lab=VDDC}
C {lab_pin.sym} 1260 120 0 0 {name=l12 sig_type=std_logic lab=S}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 140 0 0 {name=Mstart l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 80 0 1 {name=l13 sig_type=std_logic lab=Y}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 -40 0 0 {name=MPI2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 140 0 0 {name=MNI2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1640 50 0 1 {name=l14 sig_type=std_logic lab=RDY}
C {lab_wire.sym} -20 20 0 0 {name=l15 sig_type=std_logic lab=Y}
C {lab_wire.sym} 220 80 0 0 {name=l16 sig_type=std_logic lab=X}
C {lab_wire.sym} -20 125 0 0 {name=l17 sig_type=std_logic lab=VR}
C {lab_wire.sym} 500 125 0 0 {name=l18 sig_type=std_logic lab=VR2}
C {lab_wire.sym} 840 60 0 0 {name=l19 sig_type=std_logic lab=S}
C {lab_wire.sym} 1120 50 0 0 {name=l20 sig_type=std_logic lab=SB}
C {lab_wire.sym} 1260 30 0 0 {name=l21 sig_type=std_logic lab=SF}
C {capa.sym} -200 430 0 0 {name=CW1 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -200 400 0 0 {name=l22 sig_type=std_logic lab=X}
C {lab_pin.sym} -200 460 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {capa.sym} -80 430 0 0 {name=CW2 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -80 400 0 0 {name=l24 sig_type=std_logic lab=VR}
C {lab_pin.sym} -80 460 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {capa.sym} 40 430 0 0 {name=CW3 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 40 400 0 0 {name=l26 sig_type=std_logic lab=Y}
C {lab_pin.sym} 40 460 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {capa.sym} 160 430 0 0 {name=CW4 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 160 400 0 0 {name=l28 sig_type=std_logic lab=VR2}
C {lab_pin.sym} 160 460 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {capa.sym} 280 430 0 0 {name=CW5 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 280 400 0 0 {name=l30 sig_type=std_logic lab=S}
C {lab_pin.sym} 280 460 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {capa.sym} 400 430 0 0 {name=CW6 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 400 400 0 0 {name=l32 sig_type=std_logic lab=SB}
C {lab_pin.sym} 400 460 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {capa.sym} 520 430 0 0 {name=CW7 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 520 400 0 0 {name=l34 sig_type=std_logic lab=SF}
C {lab_pin.sym} 520 460 0 0 {name=l35 sig_type=std_logic lab=VSS}
N -220 -100 1680 -100 {lab=VDDC}
N -220 260 1680 260 {lab=VSS}
N -20 -70 -20 -100 {lab=VDDC}
N -20 -40 -20 -70 {lab=VDDC}
N 220 -70 220 -100 {lab=VDDC}
N 220 -40 220 -70 {lab=VDDC}
N -20 -10 -20 20 {lab=Y}
N -20 20 -20 50 {lab=Y}
N -60 -40 -80 -40 {lab=Y}
N -80 -40 -80 20 {lab=Y}
N -80 20 -20 20 {lab=Y}
N -20 20 60 20 {lab=Y}
N 60 20 60 -40 {lab=Y}
N 60 -40 180 -40 {lab=Y}
N -140 20 -80 20 {lab=Y}
N -20 80 -50 80 {lab=VSS}
N -20 110 -20 125 {lab=VR}
N -20 125 -20 140 {lab=VR}
N -20 125 140 125 {lab=VR}
N 140 125 140 140 {lab=VR}
N 140 140 180 140 {lab=VR}
N -20 200 -20 260 {lab=VSS}
N 220 -10 220 80 {lab=X}
N 220 80 220 110 {lab=X}
N 220 80 20 80 {lab=X}
N 220 80 360 80 {lab=X}
N 360 140 360 260 {lab=VSS}
N 220 170 220 260 {lab=VSS}
N 220 140 220 170 {lab=VSS}
N 360 80 440 80 {lab=X}
N 440 80 460 80 {lab=X}
N 500 -70 500 -100 {lab=VDDC}
N 500 -40 500 -70 {lab=VDDC}
N 500 -10 500 20 {lab=PB}
N 500 20 500 50 {lab=PB}
N 460 -40 440 -40 {lab=PB}
N 440 -40 440 20 {lab=PB}
N 440 20 500 20 {lab=PB}
N 500 20 640 20 {lab=PB}
N 500 110 500 140 {lab=VR2}
N 500 80 530 80 {lab=VSS}
N 500 200 500 260 {lab=VSS}
N 740 140 740 125 {lab=VR2}
N 740 125 500 125 {lab=VR2}
N 740 200 740 260 {lab=VSS}
N 740 170 740 200 {lab=VSS}
N 840 -70 840 -100 {lab=VDDC}
N 840 -40 840 -70 {lab=VDDC}
N 840 -10 840 60 {lab=S}
N 840 60 840 140 {lab=S}
N 840 200 840 260 {lab=VSS}
N 840 60 980 60 {lab=S}
N 980 60 980 110 {lab=S}
N 980 170 980 260 {lab=VSS}
N 980 140 980 170 {lab=VSS}
N 1120 -70 1120 -100 {lab=VDDC}
N 1120 -40 1120 -70 {lab=VDDC}
N 1120 170 1120 260 {lab=VSS}
N 1120 140 1120 170 {lab=VSS}
N 980 60 1060 60 {lab=S}
N 1080 -40 1060 -40 {lab=S}
N 1060 -40 1060 60 {lab=S}
N 1060 60 1060 140 {lab=S}
N 1060 140 1080 140 {lab=S}
N 1120 -10 1120 50 {lab=SB}
N 1120 50 1120 110 {lab=SB}
N 1260 -70 1260 -100 {lab=VDDC}
N 1260 -40 1260 -70 {lab=VDDC}
N 1260 -10 1260 30 {lab=SF}
N 1260 60 1290 60 {lab=VDDC}
N 1260 90 1260 120 {lab=S}
N 1120 50 1200 50 {lab=SB}
N 1200 50 1200 60 {lab=SB}
N 1200 60 1220 60 {lab=SB}
N 1200 50 1340 50 {lab=SB}
N 1340 50 1340 140 {lab=SB}
N 1340 140 1380 140 {lab=SB}
N 1420 110 1420 80 {lab=Y}
N 1420 170 1420 260 {lab=VSS}
N 1420 140 1420 170 {lab=VSS}
N 1560 -70 1560 -100 {lab=VDDC}
N 1560 -40 1560 -70 {lab=VDDC}
N 1560 170 1560 260 {lab=VSS}
N 1560 140 1560 170 {lab=VSS}
N 1340 50 1500 50 {lab=SB}
N 1520 -40 1500 -40 {lab=SB}
N 1500 -40 1500 50 {lab=SB}
N 1500 50 1500 140 {lab=SB}
N 1500 140 1520 140 {lab=SB}
N 1560 -10 1560 50 {lab=RDY}
N 1560 50 1560 110 {lab=RDY}
N 1560 50 1640 50 {lab=RDY}
