v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
power_nfet.sch   nFET power switch, unit finger array
----------------------------------------------------------------} -240 -330 0 0 0.35 0.35 {}
T {The sizing tool asks for 4.26 mm at typical, and sixteen units of 270 um give 4.32 mm} -240 -200 0 0 0.18 0.18 {}
T {(Eq. 4.50 with leakage added, Efficient Energy Harvesting Interface for Implantable Biosensors, Section 4.3).} -240 -180 0 0 0.18 0.18 {}
T {Each unit is one cell of the layout array: 54 fingers of 5 um at L 0.13 um, which sets the finger pitch and the cell height.} -240 -160 0 0 0.18 0.18 {}
T {L stays at the minimum because the kit's lv nFET leaks more at longer L.} -240 -140 0 0 0.18 0.18 {}
T {each 270 um, one unit cell of the layout,} 1000 -20 0 0 0.15 0.15 {}
T {54 fingers of 5 um, body on the source} 1000 -5 0 0 0.15 0.15 {}
T {each 270 um, one unit cell of the layout,} 1000 280 0 0 0.15 0.15 {}
T {54 fingers of 5 um, body on the source} 1000 295 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=M1 l=0.13u w=270u ng=54 m=1 model=sg13_lv_nmos spiceprefix=X}
N 120 -60 120 -30 {lab=LX}
N 120 30 120 60 {lab=VSS}
N 120 0 120 30 {lab=VSS}
N 80 0 80 100 {lab=GN}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 0 0 0 {name=M2 l=0.13u w=270u ng=54 m=1 model=sg13_lv_nmos spiceprefix=X}
N 240 -60 240 -30 {lab=LX}
N 240 30 240 60 {lab=VSS}
N 240 0 240 30 {lab=VSS}
N 200 0 200 100 {lab=GN}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 0 0 0 {name=M3 l=0.13u w=270u ng=54 m=1 model=sg13_lv_nmos spiceprefix=X}
N 360 -60 360 -30 {lab=LX}
N 360 30 360 60 {lab=VSS}
N 360 0 360 30 {lab=VSS}
N 320 0 320 100 {lab=GN}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 0 0 0 {name=M4 l=0.13u w=270u ng=54 m=1 model=sg13_lv_nmos spiceprefix=X}
N 480 -60 480 -30 {lab=LX}
N 480 30 480 60 {lab=VSS}
N 480 0 480 30 {lab=VSS}
N 440 0 440 100 {lab=GN}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 0 0 0 {name=M5 l=0.13u w=270u ng=54 m=1 model=sg13_lv_nmos spiceprefix=X}
N 600 -60 600 -30 {lab=LX}
N 600 30 600 60 {lab=VSS}
N 600 0 600 30 {lab=VSS}
N 560 0 560 100 {lab=GN}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=M6 l=0.13u w=270u ng=54 m=1 model=sg13_lv_nmos spiceprefix=X}
N 720 -60 720 -30 {lab=LX}
N 720 30 720 60 {lab=VSS}
N 720 0 720 30 {lab=VSS}
N 680 0 680 100 {lab=GN}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 0 0 0 {name=M7 l=0.13u w=270u ng=54 m=1 model=sg13_lv_nmos spiceprefix=X}
N 840 -60 840 -30 {lab=LX}
N 840 30 840 60 {lab=VSS}
N 840 0 840 30 {lab=VSS}
N 800 0 800 100 {lab=GN}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 0 0 0 {name=M8 l=0.13u w=270u ng=54 m=1 model=sg13_lv_nmos spiceprefix=X}
N 960 -60 960 -30 {lab=LX}
N 960 30 960 60 {lab=VSS}
N 960 0 960 30 {lab=VSS}
N 920 0 920 100 {lab=GN}
N 0 -60 960 -60 {lab=LX}
N -40 60 960 60 {lab=VSS}
N -80 100 920 100 {lab=GN}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 300 0 0 {name=M9 l=0.13u w=270u ng=54 m=1 model=sg13_lv_nmos spiceprefix=X}
N 120 240 120 270 {lab=LX}
N 120 330 120 360 {lab=VSS}
N 120 300 120 330 {lab=VSS}
N 80 300 80 400 {lab=GN}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 300 0 0 {name=M10 l=0.13u w=270u ng=54 m=1 model=sg13_lv_nmos spiceprefix=X}
N 240 240 240 270 {lab=LX}
N 240 330 240 360 {lab=VSS}
N 240 300 240 330 {lab=VSS}
N 200 300 200 400 {lab=GN}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 300 0 0 {name=M11 l=0.13u w=270u ng=54 m=1 model=sg13_lv_nmos spiceprefix=X}
N 360 240 360 270 {lab=LX}
N 360 330 360 360 {lab=VSS}
N 360 300 360 330 {lab=VSS}
N 320 300 320 400 {lab=GN}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 300 0 0 {name=M12 l=0.13u w=270u ng=54 m=1 model=sg13_lv_nmos spiceprefix=X}
N 480 240 480 270 {lab=LX}
N 480 330 480 360 {lab=VSS}
N 480 300 480 330 {lab=VSS}
N 440 300 440 400 {lab=GN}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 300 0 0 {name=M13 l=0.13u w=270u ng=54 m=1 model=sg13_lv_nmos spiceprefix=X}
N 600 240 600 270 {lab=LX}
N 600 330 600 360 {lab=VSS}
N 600 300 600 330 {lab=VSS}
N 560 300 560 400 {lab=GN}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 300 0 0 {name=M14 l=0.13u w=270u ng=54 m=1 model=sg13_lv_nmos spiceprefix=X}
N 720 240 720 270 {lab=LX}
N 720 330 720 360 {lab=VSS}
N 720 300 720 330 {lab=VSS}
N 680 300 680 400 {lab=GN}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 300 0 0 {name=M15 l=0.13u w=270u ng=54 m=1 model=sg13_lv_nmos spiceprefix=X}
N 840 240 840 270 {lab=LX}
N 840 330 840 360 {lab=VSS}
N 840 300 840 330 {lab=VSS}
N 800 300 800 400 {lab=GN}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 300 0 0 {name=M16 l=0.13u w=270u ng=54 m=1 model=sg13_lv_nmos spiceprefix=X}
N 960 240 960 270 {lab=LX}
N 960 330 960 360 {lab=VSS}
N 960 300 960 330 {lab=VSS}
N 920 300 920 400 {lab=GN}
N 0 240 960 240 {lab=LX}
N -40 360 960 360 {lab=VSS}
N -80 400 920 400 {lab=GN}
N 0 -60 0 240 {lab=LX}
N -40 60 -40 440 {lab=VSS}
N -80 100 -80 400 {lab=GN}
N -200 -60 0 -60 {lab=LX}
N -200 400 -80 400 {lab=GN}
N -200 440 -40 440 {lab=VSS}
C {iopin.sym} -200 -60 0 1 {name=p1 lab=LX}
C {ipin.sym} -200 400 0 0 {name=p2 lab=GN}
C {iopin.sym} -200 440 0 1 {name=p3 lab=VSS}
