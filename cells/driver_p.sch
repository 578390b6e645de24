v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
driver_p.sch   pFET gate driver, three tapered inverters
------------------------------------------------------------} -400 -420 0 0 0.4 0.4 {}
C {ipin.sym} -340 -300 0 0 {name=p1 lab=IN}
C {opin.sym} -340 -260 0 0 {name=p2 lab=GP}
C {iopin.sym} -340 -220 0 0 {name=p3 lab=VDDC}
C {iopin.sym} -340 -180 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -80 0 0 {name=MP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -110 0 1 {name=l1 sig_type=std_logic lab=VDDC}
C {lab_pin.sym} -220 -80 0 0 {name=l2 sig_type=std_logic lab=IN}
C {lab_pin.sym} -180 -50 0 1 {name=l3 sig_type=std_logic lab=stage1}
C {lab_pin.sym} -180 -80 0 1 {name=l4 sig_type=std_logic lab=VDDC}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 80 0 0 {name=MN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 50 0 1 {name=l5 sig_type=std_logic lab=stage1}
C {lab_pin.sym} -220 80 0 0 {name=l6 sig_type=std_logic lab=IN}
C {lab_pin.sym} -180 110 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -180 80 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {1u / 2u
input 5.9 fF at typical} -240 140 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 -80 0 0 {name=MP2 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 -110 0 1 {name=l9 sig_type=std_logic lab=VDDC}
C {lab_pin.sym} 40 -80 0 0 {name=l10 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 80 -50 0 1 {name=l11 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 80 -80 0 1 {name=l12 sig_type=std_logic lab=VDDC}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 80 0 0 {name=MN2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 50 0 1 {name=l13 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 40 80 0 0 {name=l14 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 80 110 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 80 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {4u / 8u
taper 4, Eq. 5.2} 20 140 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -80 0 0 {name=MP3 l=0.13u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -110 0 1 {name=l17 sig_type=std_logic lab=VDDC}
C {lab_pin.sym} 300 -80 0 0 {name=l18 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 340 -50 0 1 {name=l19 sig_type=std_logic lab=GP}
C {lab_pin.sym} 340 -80 0 1 {name=l20 sig_type=std_logic lab=VDDC}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 80 0 0 {name=MN3 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 50 0 1 {name=l21 sig_type=std_logic lab=GP}
C {lab_pin.sym} 300 80 0 0 {name=l22 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 340 110 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 80 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {16u / 32u
edges under 1.1 ns at slow_cold
MN3 kept narrow, it leaks
while GP rests high} 280 140 0 0 0.25 0.25 {}
T {Stages ahead of the last one taper by Eq. 5.2 of Efficient Energy Harvesting
Interface for Implantable Biosensors, Section 5.1. The last stage is sized for
the edge rather than the full taper, to keep its off current at 70 C low.} -160 -330 0 0 0.3 0.3 {}
