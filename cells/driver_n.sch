v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
driver_n.sch   nFET gate driver, four tapered inverters
----------------------------------------------------------------} -260 -420 0 0 0.35 0.35 {}
T {The stages ahead of the last taper by 3.2 (Eq. 5.2, Efficient Energy Harvesting Interface for Implantable Biosensors, Section 5.1).} -260 -300 0 0 0.18 0.18 {}
T {Wire loads come from the extraction of the drawn cell.} -260 -280 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input 5.9 fF at typical} 60 -140 0 0 0.15 0.15 {}
T {input 5.9 fF at typical} 60 125 0 0 0.15 0.15 {}
N -20 -100 -20 100 {lab=IN}
N 20 -70 20 70 {lab=stage1}
N 20 -130 20 -170 {lab=VDDC}
N 20 130 20 170 {lab=VSS}
N 20 -100 50 -100 {lab=VDDC}
N 50 -100 50 -170 {lab=VDDC}
N 20 100 50 100 {lab=VSS}
N 50 100 50 170 {lab=VSS}
N 20 0 300 0 {lab=stage1}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -100 0 0 {name=MP2 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 100 0 0 {name=MN2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {taper 3.2} 380 -140 0 0 0.15 0.15 {}
T {taper 3.2} 380 125 0 0 0.15 0.15 {}
N 300 -100 300 100 {lab=stage1}
N 340 -70 340 70 {lab=stage2}
N 340 -130 340 -170 {lab=VDDC}
N 340 130 340 170 {lab=VSS}
N 340 -100 370 -100 {lab=VDDC}
N 370 -100 370 -170 {lab=VDDC}
N 340 100 370 100 {lab=VSS}
N 370 100 370 170 {lab=VSS}
N 340 0 620 0 {lab=stage2}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -100 0 0 {name=MP3 l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 100 0 0 {name=MN3 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {taper 3.2, 5 um fingers} 700 -140 0 0 0.15 0.15 {}
T {taper 3.2, 5 um fingers} 700 125 0 0 0.15 0.15 {}
N 620 -100 620 100 {lab=stage2}
N 660 -70 660 70 {lab=stage3}
N 660 -130 660 -170 {lab=VDDC}
N 660 130 660 170 {lab=VSS}
N 660 -100 690 -100 {lab=VDDC}
N 690 -100 690 -170 {lab=VDDC}
N 660 100 690 100 {lab=VSS}
N 690 100 690 170 {lab=VSS}
N 660 0 940 0 {lab=stage3}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -100 0 0 {name=MP4 l=0.15u w=70u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 100 0 0 {name=MN4 l=0.13u w=28u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {edges under 1 ns at slow_cold into the switch gate} 1020 -140 0 0 0.15 0.15 {}
T {L 0.15 um halves its off current at 70 C while GN rests low} 1020 -125 0 0 0.15 0.15 {}
T {edges under 1 ns at slow_cold} 1020 125 0 0 0.15 0.15 {}
T {into the switch gate, 7 um fingers} 1020 140 0 0 0.15 0.15 {}
N 940 -100 940 100 {lab=stage3}
N 980 -70 980 70 {lab=GN}
N 980 -130 980 -170 {lab=VDDC}
N 980 130 980 170 {lab=VSS}
N 980 -100 1010 -100 {lab=VDDC}
N 1010 -100 1010 -170 {lab=VDDC}
N 980 100 1010 100 {lab=VSS}
N 1010 100 1010 170 {lab=VSS}
N 980 0 1120 0 {lab=GN}
N -160 0 -20 0 {lab=IN}
N -160 -170 1010 -170 {lab=VDDC}
N -160 170 1010 170 {lab=VSS}
C {ipin.sym} -160 0 0 0 {name=p1 lab=IN}
C {opin.sym} 1120 0 0 0 {name=p2 lab=GN}
C {iopin.sym} -160 -170 0 1 {name=p3 lab=VDDC}
C {iopin.sym} -160 170 0 1 {name=p4 lab=VSS}
