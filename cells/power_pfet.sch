v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
power_pfet.sch   pFET power switch, unit finger array
------------------------------------------------------------} -400 -420 0 0 0.4 0.4 {}
C {iopin.sym} -340 -300 0 0 {name=p1 lab=LX}
C {ipin.sym} -340 -260 0 0 {name=p2 lab=GP}
C {iopin.sym} -340 -220 0 0 {name=p3 lab=VOUT}
T {M1 to M16: identical units, W 110 um, ng 22 (5 um fingers), L 0.22 um
W and L from sizing tool, typical, Eq. 4.51 with leakage, 1.81 mm, drawn 1.76 mm
Width capped by the 0.63 uA off current at fast_hot (VSD 1.27 V)
Eq. 4.51 of Efficient Energy Harvesting Interface for Implantable Biosensors, Section 4.3} -160 -330 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -60 0 0 {name=M1 l=0.22u w=110u ng=22 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -90 0 1 {name=l1 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} -220 -60 0 0 {name=l2 sig_type=std_logic lab=GP}
C {lab_pin.sym} -180 -30 0 1 {name=l3 sig_type=std_logic lab=LX}
C {lab_pin.sym} -180 -60 0 1 {name=l4 sig_type=std_logic lab=VOUT}
C {sg13g2_pr/sg13_lv_pmos.sym} -80 -60 0 0 {name=M2 l=0.22u w=110u ng=22 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -60 -90 0 1 {name=l5 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} -100 -60 0 0 {name=l6 sig_type=std_logic lab=GP}
C {lab_pin.sym} -60 -30 0 1 {name=l7 sig_type=std_logic lab=LX}
C {lab_pin.sym} -60 -60 0 1 {name=l8 sig_type=std_logic lab=VOUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 -60 0 0 {name=M3 l=0.22u w=110u ng=22 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 -90 0 1 {name=l9 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 20 -60 0 0 {name=l10 sig_type=std_logic lab=GP}
C {lab_pin.sym} 60 -30 0 1 {name=l11 sig_type=std_logic lab=LX}
C {lab_pin.sym} 60 -60 0 1 {name=l12 sig_type=std_logic lab=VOUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -60 0 0 {name=M4 l=0.22u w=110u ng=22 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -90 0 1 {name=l13 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 140 -60 0 0 {name=l14 sig_type=std_logic lab=GP}
C {lab_pin.sym} 180 -30 0 1 {name=l15 sig_type=std_logic lab=LX}
C {lab_pin.sym} 180 -60 0 1 {name=l16 sig_type=std_logic lab=VOUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -60 0 0 {name=M5 l=0.22u w=110u ng=22 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 300 -90 0 1 {name=l17 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 260 -60 0 0 {name=l18 sig_type=std_logic lab=GP}
C {lab_pin.sym} 300 -30 0 1 {name=l19 sig_type=std_logic lab=LX}
C {lab_pin.sym} 300 -60 0 1 {name=l20 sig_type=std_logic lab=VOUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -60 0 0 {name=M6 l=0.22u w=110u ng=22 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -90 0 1 {name=l21 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 380 -60 0 0 {name=l22 sig_type=std_logic lab=GP}
C {lab_pin.sym} 420 -30 0 1 {name=l23 sig_type=std_logic lab=LX}
C {lab_pin.sym} 420 -60 0 1 {name=l24 sig_type=std_logic lab=VOUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -60 0 0 {name=M7 l=0.22u w=110u ng=22 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -90 0 1 {name=l25 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 500 -60 0 0 {name=l26 sig_type=std_logic lab=GP}
C {lab_pin.sym} 540 -30 0 1 {name=l27 sig_type=std_logic lab=LX}
C {lab_pin.sym} 540 -60 0 1 {name=l28 sig_type=std_logic lab=VOUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -60 0 0 {name=M8 l=0.22u w=110u ng=22 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -90 0 1 {name=l29 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 620 -60 0 0 {name=l30 sig_type=std_logic lab=GP}
C {lab_pin.sym} 660 -30 0 1 {name=l31 sig_type=std_logic lab=LX}
C {lab_pin.sym} 660 -60 0 1 {name=l32 sig_type=std_logic lab=VOUT}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 120 0 0 {name=M9 l=0.22u w=110u ng=22 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 90 0 1 {name=l33 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} -220 120 0 0 {name=l34 sig_type=std_logic lab=GP}
C {lab_pin.sym} -180 150 0 1 {name=l35 sig_type=std_logic lab=LX}
C {lab_pin.sym} -180 120 0 1 {name=l36 sig_type=std_logic lab=VOUT}
C {sg13g2_pr/sg13_lv_pmos.sym} -80 120 0 0 {name=M10 l=0.22u w=110u ng=22 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -60 90 0 1 {name=l37 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} -100 120 0 0 {name=l38 sig_type=std_logic lab=GP}
C {lab_pin.sym} -60 150 0 1 {name=l39 sig_type=std_logic lab=LX}
C {lab_pin.sym} -60 120 0 1 {name=l40 sig_type=std_logic lab=VOUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 120 0 0 {name=M11 l=0.22u w=110u ng=22 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 90 0 1 {name=l41 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 20 120 0 0 {name=l42 sig_type=std_logic lab=GP}
C {lab_pin.sym} 60 150 0 1 {name=l43 sig_type=std_logic lab=LX}
C {lab_pin.sym} 60 120 0 1 {name=l44 sig_type=std_logic lab=VOUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 120 0 0 {name=M12 l=0.22u w=110u ng=22 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 90 0 1 {name=l45 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 140 120 0 0 {name=l46 sig_type=std_logic lab=GP}
C {lab_pin.sym} 180 150 0 1 {name=l47 sig_type=std_logic lab=LX}
C {lab_pin.sym} 180 120 0 1 {name=l48 sig_type=std_logic lab=VOUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 120 0 0 {name=M13 l=0.22u w=110u ng=22 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 300 90 0 1 {name=l49 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 260 120 0 0 {name=l50 sig_type=std_logic lab=GP}
C {lab_pin.sym} 300 150 0 1 {name=l51 sig_type=std_logic lab=LX}
C {lab_pin.sym} 300 120 0 1 {name=l52 sig_type=std_logic lab=VOUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 120 0 0 {name=M14 l=0.22u w=110u ng=22 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 90 0 1 {name=l53 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 380 120 0 0 {name=l54 sig_type=std_logic lab=GP}
C {lab_pin.sym} 420 150 0 1 {name=l55 sig_type=std_logic lab=LX}
C {lab_pin.sym} 420 120 0 1 {name=l56 sig_type=std_logic lab=VOUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 120 0 0 {name=M15 l=0.22u w=110u ng=22 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 90 0 1 {name=l57 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 500 120 0 0 {name=l58 sig_type=std_logic lab=GP}
C {lab_pin.sym} 540 150 0 1 {name=l59 sig_type=std_logic lab=LX}
C {lab_pin.sym} 540 120 0 1 {name=l60 sig_type=std_logic lab=VOUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 120 0 0 {name=M16 l=0.22u w=110u ng=22 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 90 0 1 {name=l61 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 620 120 0 0 {name=l62 sig_type=std_logic lab=GP}
C {lab_pin.sym} 660 150 0 1 {name=l63 sig_type=std_logic lab=LX}
C {lab_pin.sym} 660 120 0 1 {name=l64 sig_type=std_logic lab=VOUT}
