v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
driver_p.sch   pFET gate driver, three tapered inverters
----------------------------------------------------------------} -360 -420 0 0 0.35 0.35 {}
T {Tapered inverters} -120 -260 0 0 0.3 0.3 {}
T {Every finger width is a multiple of 10 nm, so the layout keeps these sizes.} -120 480 0 0 0.18 0.18 {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=IN}
C {opin.sym} -240 -160 0 0 {name=p2 lab=GP}
C {iopin.sym} -300 -120 0 0 {name=p3 lab=VDDC}
C {iopin.sym} -300 -80 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 40 0 0 {name=MP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=MN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 10 20 -60 {lab=VDDC}
N 20 40 50 40 {lab=VDDC}
N 50 40 50 -60 {lab=VDDC}
N 20 190 20 260 {lab=VSS}
N 20 160 50 160 {lab=VSS}
N 50 160 50 260 {lab=VSS}
N 20 70 20 100 {lab=stage1}
N 20 130 20 100 {lab=stage1}
N -20 40 -40 40 {lab=IN}
N -20 160 -40 160 {lab=IN}
N -40 40 -40 160 {lab=IN}
N -40 100 -80 100 {lab=IN}
T {MP1 2u, MN1 1u, balanced} -60 290 0 0 0.18 0.18 {}
T {edges, input 5.9 fF at typical} -60 310 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 40 0 0 {name=MP2 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 160 0 0 {name=MN2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 340 10 340 -60 {lab=VDDC}
N 340 40 370 40 {lab=VDDC}
N 370 40 370 -60 {lab=VDDC}
N 340 190 340 260 {lab=VSS}
N 340 160 370 160 {lab=VSS}
N 370 160 370 260 {lab=VSS}
N 340 70 340 100 {lab=stage2}
N 340 130 340 100 {lab=stage2}
N 300 40 280 40 {lab=stage1}
N 300 160 280 160 {lab=stage1}
N 280 40 280 160 {lab=stage1}
N 280 100 240 100 {lab=stage1}
T {MP2 8u, MN2 4u, taper 4} 260 290 0 0 0.18 0.18 {}
T {(Efficient Energy Harvesting} 260 310 0 0 0.18 0.18 {}
T {Interface for Implantable} 260 330 0 0 0.18 0.18 {}
T {Biosensors, Section 5.1,} 260 350 0 0 0.18 0.18 {}
T {Eq. 5.2)} 260 370 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 40 0 0 {name=MP3 l=0.13u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 160 0 0 {name=MN3 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 660 10 660 -60 {lab=VDDC}
N 660 40 690 40 {lab=VDDC}
N 690 40 690 -60 {lab=VDDC}
N 660 190 660 260 {lab=VSS}
N 660 160 690 160 {lab=VSS}
N 690 160 690 260 {lab=VSS}
N 660 70 660 100 {lab=GP}
N 660 130 660 100 {lab=GP}
N 620 40 600 40 {lab=stage2}
N 620 160 600 160 {lab=stage2}
N 600 40 600 160 {lab=stage2}
N 600 100 560 100 {lab=stage2}
T {MP3 32u in 4 fingers of 8u,} 580 290 0 0 0.18 0.18 {}
T {GP edges 0.91 ns at slow_cold} 580 310 0 0 0.18 0.18 {}
T {into the drawn switch} 580 330 0 0 0.18 0.18 {}
T {MN3 16u in 4 fingers of 4u,} 580 350 0 0 0.18 0.18 {}
T {kept narrow because it leaks} 580 370 0 0 0.18 0.18 {}
T {while GP rests high} 580 390 0 0 0.18 0.18 {}
N 20 100 100 100 {lab=stage1}
N 100 100 240 100 {lab=stage1}
C {lab_pin.sym} 100 100 0 1 {name=l9 sig_type=std_logic lab=stage1}
N 340 100 420 100 {lab=stage2}
N 420 100 560 100 {lab=stage2}
C {lab_pin.sym} 420 100 0 1 {name=l10 sig_type=std_logic lab=stage2}
N -80 100 -160 100 {lab=IN}
C {lab_pin.sym} -160 100 0 0 {name=l1 sig_type=std_logic lab=IN}
N 660 100 1000 100 {lab=GP}
C {lab_pin.sym} 1000 100 0 1 {name=l2 sig_type=std_logic lab=GP}
N -100 -60 1000 -60 {lab=VDDC}
C {lab_pin.sym} 1000 -60 0 1 {name=l3 sig_type=std_logic lab=VDDC}
N -100 260 1000 260 {lab=VSS}
C {lab_pin.sym} 1000 260 0 1 {name=l4 sig_type=std_logic lab=VSS}
N -300 -200 -260 -200 {lab=IN}
C {lab_pin.sym} -260 -200 0 1 {name=l5 sig_type=std_logic lab=IN}
N -240 -160 -200 -160 {lab=GP}
C {lab_pin.sym} -200 -160 0 1 {name=l6 sig_type=std_logic lab=GP}
N -300 -120 -260 -120 {lab=VDDC}
C {lab_pin.sym} -260 -120 0 1 {name=l7 sig_type=std_logic lab=VDDC}
N -300 -80 -260 -80 {lab=VSS}
C {lab_pin.sym} -260 -80 0 1 {name=l8 sig_type=std_logic lab=VSS}
