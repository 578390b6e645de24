v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
power_pfet.sch   pFET power switch, unit finger array
----------------------------------------------------------------} -360 -420 0 0 0.35 0.35 {}
T {Sixteen units} -120 -230 0 0 0.3 0.3 {}
T {Each unit is 110u / 0.22u in 22 fingers of 5u, 1.76 mm in all. The sizing tool's optimum at typical is} -120 560 0 0 0.18 0.18 {}
T {2.38 mm, and the fast_hot off current of 0.63 uA at VSD 1.27 V caps the array at 1.81 mm; L 0.22u} -120 580 0 0 0.18 0.18 {}
T {cuts that leakage. Fingers of 5u are 500 grid steps of 10 nm, so the layout keeps them exactly.} -120 600 0 0 0.18 0.18 {}
T {The n-well sits on VOUT.} -120 620 0 0 0.18 0.18 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=LX}
C {ipin.sym} -300 -160 0 0 {name=p2 lab=GP}
C {iopin.sym} -300 -120 0 0 {name=p3 lab=VOUT}
N -300 -200 -260 -200 {lab=LX}
C {lab_pin.sym} -260 -200 0 1 {name=l1 sig_type=std_logic lab=LX}
N -300 -160 -260 -160 {lab=GP}
C {lab_pin.sym} -260 -160 0 1 {name=l2 sig_type=std_logic lab=GP}
N -300 -120 -260 -120 {lab=VOUT}
C {lab_pin.sym} -260 -120 0 1 {name=l3 sig_type=std_logic lab=VOUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.22u w=110u ng=22 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 -30 20 -60 {lab=VOUT}
N 20 0 50 0 {lab=VOUT}
N 50 0 50 -60 {lab=VOUT}
N 20 30 20 60 {lab=LX}
N -20 0 -40 0 {lab=GP}
N -40 0 -40 100 {lab=GP}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 0 0 0 {name=M2 l=0.22u w=110u ng=22 m=1 model=sg13_lv_pmos spiceprefix=X}
N 160 -30 160 -60 {lab=VOUT}
N 160 0 190 0 {lab=VOUT}
N 190 0 190 -60 {lab=VOUT}
N 160 30 160 60 {lab=LX}
N 120 0 100 0 {lab=GP}
N 100 0 100 100 {lab=GP}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 0 0 0 {name=M3 l=0.22u w=110u ng=22 m=1 model=sg13_lv_pmos spiceprefix=X}
N 300 -30 300 -60 {lab=VOUT}
N 300 0 330 0 {lab=VOUT}
N 330 0 330 -60 {lab=VOUT}
N 300 30 300 60 {lab=LX}
N 260 0 240 0 {lab=GP}
N 240 0 240 100 {lab=GP}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=M4 l=0.22u w=110u ng=22 m=1 model=sg13_lv_pmos spiceprefix=X}
N 440 -30 440 -60 {lab=VOUT}
N 440 0 470 0 {lab=VOUT}
N 470 0 470 -60 {lab=VOUT}
N 440 30 440 60 {lab=LX}
N 400 0 380 0 {lab=GP}
N 380 0 380 100 {lab=GP}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 0 0 0 {name=M5 l=0.22u w=110u ng=22 m=1 model=sg13_lv_pmos spiceprefix=X}
N 580 -30 580 -60 {lab=VOUT}
N 580 0 610 0 {lab=VOUT}
N 610 0 610 -60 {lab=VOUT}
N 580 30 580 60 {lab=LX}
N 540 0 520 0 {lab=GP}
N 520 0 520 100 {lab=GP}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=M6 l=0.22u w=110u ng=22 m=1 model=sg13_lv_pmos spiceprefix=X}
N 720 -30 720 -60 {lab=VOUT}
N 720 0 750 0 {lab=VOUT}
N 750 0 750 -60 {lab=VOUT}
N 720 30 720 60 {lab=LX}
N 680 0 660 0 {lab=GP}
N 660 0 660 100 {lab=GP}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 0 0 0 {name=M7 l=0.22u w=110u ng=22 m=1 model=sg13_lv_pmos spiceprefix=X}
N 860 -30 860 -60 {lab=VOUT}
N 860 0 890 0 {lab=VOUT}
N 890 0 890 -60 {lab=VOUT}
N 860 30 860 60 {lab=LX}
N 820 0 800 0 {lab=GP}
N 800 0 800 100 {lab=GP}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 0 0 0 {name=M8 l=0.22u w=110u ng=22 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1000 -30 1000 -60 {lab=VOUT}
N 1000 0 1030 0 {lab=VOUT}
N 1030 0 1030 -60 {lab=VOUT}
N 1000 30 1000 60 {lab=LX}
N 960 0 940 0 {lab=GP}
N 940 0 940 100 {lab=GP}
N -200 -60 20 -60 {lab=VOUT}
N 20 -60 50 -60 {lab=VOUT}
N 50 -60 160 -60 {lab=VOUT}
N 160 -60 190 -60 {lab=VOUT}
N 190 -60 300 -60 {lab=VOUT}
N 300 -60 330 -60 {lab=VOUT}
N 330 -60 440 -60 {lab=VOUT}
N 440 -60 470 -60 {lab=VOUT}
N 470 -60 580 -60 {lab=VOUT}
N 580 -60 610 -60 {lab=VOUT}
N 610 -60 720 -60 {lab=VOUT}
N 720 -60 750 -60 {lab=VOUT}
N 750 -60 860 -60 {lab=VOUT}
N 860 -60 890 -60 {lab=VOUT}
N 890 -60 1000 -60 {lab=VOUT}
N 1000 -60 1030 -60 {lab=VOUT}
N 20 60 160 60 {lab=LX}
N 160 60 300 60 {lab=LX}
N 300 60 440 60 {lab=LX}
N 440 60 580 60 {lab=LX}
N 580 60 720 60 {lab=LX}
N 720 60 860 60 {lab=LX}
N 860 60 1000 60 {lab=LX}
N 1000 60 1140 60 {lab=LX}
N -160 100 -40 100 {lab=GP}
N -40 100 100 100 {lab=GP}
N 100 100 240 100 {lab=GP}
N 240 100 380 100 {lab=GP}
N 380 100 520 100 {lab=GP}
N 520 100 660 100 {lab=GP}
N 660 100 800 100 {lab=GP}
N 800 100 940 100 {lab=GP}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=M9 l=0.22u w=110u ng=22 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 270 20 240 {lab=VOUT}
N 20 300 50 300 {lab=VOUT}
N 50 300 50 240 {lab=VOUT}
N 20 330 20 360 {lab=LX}
N -20 300 -40 300 {lab=GP}
N -40 300 -40 400 {lab=GP}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 300 0 0 {name=M10 l=0.22u w=110u ng=22 m=1 model=sg13_lv_pmos spiceprefix=X}
N 160 270 160 240 {lab=VOUT}
N 160 300 190 300 {lab=VOUT}
N 190 300 190 240 {lab=VOUT}
N 160 330 160 360 {lab=LX}
N 120 300 100 300 {lab=GP}
N 100 300 100 400 {lab=GP}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 300 0 0 {name=M11 l=0.22u w=110u ng=22 m=1 model=sg13_lv_pmos spiceprefix=X}
N 300 270 300 240 {lab=VOUT}
N 300 300 330 300 {lab=VOUT}
N 330 300 330 240 {lab=VOUT}
N 300 330 300 360 {lab=LX}
N 260 300 240 300 {lab=GP}
N 240 300 240 400 {lab=GP}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 300 0 0 {name=M12 l=0.22u w=110u ng=22 m=1 model=sg13_lv_pmos spiceprefix=X}
N 440 270 440 240 {lab=VOUT}
N 440 300 470 300 {lab=VOUT}
N 470 300 470 240 {lab=VOUT}
N 440 330 440 360 {lab=LX}
N 400 300 380 300 {lab=GP}
N 380 300 380 400 {lab=GP}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 300 0 0 {name=M13 l=0.22u w=110u ng=22 m=1 model=sg13_lv_pmos spiceprefix=X}
N 580 270 580 240 {lab=VOUT}
N 580 300 610 300 {lab=VOUT}
N 610 300 610 240 {lab=VOUT}
N 580 330 580 360 {lab=LX}
N 540 300 520 300 {lab=GP}
N 520 300 520 400 {lab=GP}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 300 0 0 {name=M14 l=0.22u w=110u ng=22 m=1 model=sg13_lv_pmos spiceprefix=X}
N 720 270 720 240 {lab=VOUT}
N 720 300 750 300 {lab=VOUT}
N 750 300 750 240 {lab=VOUT}
N 720 330 720 360 {lab=LX}
N 680 300 660 300 {lab=GP}
N 660 300 660 400 {lab=GP}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 300 0 0 {name=M15 l=0.22u w=110u ng=22 m=1 model=sg13_lv_pmos spiceprefix=X}
N 860 270 860 240 {lab=VOUT}
N 860 300 890 300 {lab=VOUT}
N 890 300 890 240 {lab=VOUT}
N 860 330 860 360 {lab=LX}
N 820 300 800 300 {lab=GP}
N 800 300 800 400 {lab=GP}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 300 0 0 {name=M16 l=0.22u w=110u ng=22 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1000 270 1000 240 {lab=VOUT}
N 1000 300 1030 300 {lab=VOUT}
N 1030 300 1030 240 {lab=VOUT}
N 1000 330 1000 360 {lab=LX}
N 960 300 940 300 {lab=GP}
N 940 300 940 400 {lab=GP}
N -200 240 20 240 {lab=VOUT}
N 20 240 50 240 {lab=VOUT}
N 50 240 160 240 {lab=VOUT}
N 160 240 190 240 {lab=VOUT}
N 190 240 300 240 {lab=VOUT}
N 300 240 330 240 {lab=VOUT}
N 330 240 440 240 {lab=VOUT}
N 440 240 470 240 {lab=VOUT}
N 470 240 580 240 {lab=VOUT}
N 580 240 610 240 {lab=VOUT}
N 610 240 720 240 {lab=VOUT}
N 720 240 750 240 {lab=VOUT}
N 750 240 860 240 {lab=VOUT}
N 860 240 890 240 {lab=VOUT}
N 890 240 1000 240 {lab=VOUT}
N 1000 240 1030 240 {lab=VOUT}
N 20 360 160 360 {lab=LX}
N 160 360 300 360 {lab=LX}
N 300 360 440 360 {lab=LX}
N 440 360 580 360 {lab=LX}
N 580 360 720 360 {lab=LX}
N 720 360 860 360 {lab=LX}
N 860 360 1000 360 {lab=LX}
N 1000 360 1140 360 {lab=LX}
N -160 400 -40 400 {lab=GP}
N -40 400 100 400 {lab=GP}
N 100 400 240 400 {lab=GP}
N 240 400 380 400 {lab=GP}
N 380 400 520 400 {lab=GP}
N 520 400 660 400 {lab=GP}
N 660 400 800 400 {lab=GP}
N 800 400 940 400 {lab=GP}
N -200 -60 -200 240 {lab=VOUT}
N -160 100 -160 400 {lab=GP}
N 1140 60 1140 360 {lab=LX}
C {lab_pin.sym} -200 -60 0 0 {name=l4 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} -160 100 0 0 {name=l5 sig_type=std_logic lab=GP}
C {lab_pin.sym} 1140 60 0 1 {name=l6 sig_type=std_logic lab=LX}
