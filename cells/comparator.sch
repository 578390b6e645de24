v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
comparator.sch   common-gate input, StrongARM comparator
----------------------------------------------------------------} -440 -700 0 0 0.35 0.35 {}
T {Common-gate input stage} -40 -560 0 0 0.3 0.3 {}
T {INP (LX) and INN (VOUT) feed the sources, so the stage works with its inputs at the rail.} -40 -520 0 0 0.18 0.18 {}
T {XA and XB settle near 0.55 V, where the StrongARM pair has gain. Current flows only while STROBE is high.} -40 -500 0 0 0.18 0.18 {}
T {replica at half the pair width,} 0 -380 0 0 0.18 0.18 {}
T {pair runs at twice its current} 0 -362 0 0 0.18 0.18 {}
T {rhigh 27 kOhm, sets the replica current} 140 -180 0 0 0.18 0.18 {}
T {switch, 2% of RBIAS} 145 -10 0 0 0.18 0.18 {}
T {8 um2 a side for 1 mV} 345 -370 0 0 0.18 0.18 {}
T {of threshold mismatch} 345 -352 0 0 0.18 0.18 {}
T {rhigh 27 kOhm, 2 um wide} 345 -190 0 0 0.18 0.18 {}
T {for 1% matching} 345 -172 0 0 0.18 0.18 {}
T {matches MINP} 545 -352 0 0 0.18 0.18 {}
T {matches RA} 545 -172 0 0 0.18 0.18 {}
T {Latch clock and deadline} -40 120 0 0 0.3 0.3 {}
T {The latch clock waits for XA and XB to settle. DONE needs a decision within about 1 ns of it.} -40 160 0 0 0.18 0.18 {}
T {L 1.5 um, slow} 85 268 0 0 0.18 0.18 {}
T {L 1.5 um, slow} 85 388 0 0 0.18 0.18 {}
T {54 fF, input settling} 225 415 0 0 0.18 0.18 {}
T {drives the latch clock} 525 268 0 0 0.18 0.18 {}
T {drives the latch clock} 525 388 0 0 0.18 0.18 {}
T {L 1.5 um, slow} 965 268 0 0 0.18 0.18 {}
T {L 1.5 um, slow} 965 388 0 0 0.18 0.18 {}
T {30 fF, decision deadline, 4.5 um so that} 1105 415 0 0 0.18 0.18 {}
T {the drawn latch sets in time at slow_cold} 1105 433 0 0 0.18 0.18 {}
T {drives two set gates} 1405 268 0 0 0.18 0.18 {}
T {minimum logic} 1405 388 0 0 0.18 0.18 {}
T {StrongARM latch} 920 -560 0 0 0.3 0.3 {}
T {Its offset is divided by the input stage gain of about 5.} 920 -520 0 0 0.18 0.18 {}
T {latch p} 1045 -372 0 0 0.18 0.18 {}
T {matches M17} 1445 -372 0 0 0.18 0.18 {}
T {latch n} 1045 -252 0 0 0.18 0.18 {}
T {matches M15} 1445 -252 0 0 0.18 0.18 {}
T {L 0.5 um for matching} 1045 -132 0 0 0.18 0.18 {}
T {matches M13} 1445 -132 0 0 0.18 0.18 {}
T {short L for a fast start} 1225 -12 0 0 0.18 0.18 {}
T {precharge} 1705 -372 0 0 0.18 0.18 {}
T {matches M19} 1905 -372 0 0 0.18 0.18 {}
T {precharge of DA clears memory} 1705 -192 0 0 0.18 0.18 {}
T {matches M21} 1905 -192 0 0 0.18 0.18 {}
T {Resolution detector} 1960 -560 0 0 0.3 0.3 {}
T {SETA needs OA resolved low and OB resolved high before CLOSED rises.} 1960 -520 0 0 0.18 0.18 {}
T {wide p, high threshold} 2085 -412 0 0 0.18 0.18 {}
T {weak n, high threshold} 2085 -292 0 0 0.18 0.18 {}
T {matches M23} 2085 -112 0 0 0.18 0.18 {}
T {matches M24} 2085 8 0 0 0.18 0.18 {}
T {series p, 1 um against the wire load} 2605 -432 0 0 0.18 0.18 {}
T {series p, 1 um} 2605 -352 0 0 0.18 0.18 {}
T {series p, 1 um} 2605 -272 0 0 0.18 0.18 {}
T {strong n, low threshold on OA} 2605 -132 0 0 0.18 0.18 {}
T {minimum} 2765 -132 0 0 0.18 0.18 {}
T {minimum} 2925 -132 0 0 0.18 0.18 {}
T {matches M27} 3205 -432 0 0 0.18 0.18 {}
T {series p, 1 um} 3205 -352 0 0 0.18 0.18 {}
T {series p, 1 um} 3205 -272 0 0 0.18 0.18 {}
T {matches M30} 3205 -132 0 0 0.18 0.18 {}
T {minimum} 3365 -132 0 0 0.18 0.18 {}
T {minimum} 3525 -132 0 0 0.18 0.18 {}
T {Result latches} 1960 120 0 0 0.3 0.3 {}
T {Two mirrored NOR latches, cleared by RESET at the start of each cycle.} 1960 160 0 0 0.18 0.18 {}
T {NOR2 p, series} 2085 268 0 0 0.18 0.18 {}
T {NOR2 p, series} 2085 348 0 0 0.18 0.18 {}
T {minimum logic} 2085 488 0 0 0.18 0.18 {}
T {minimum logic} 2245 488 0 0 0.18 0.18 {}
T {NOR2 p, series} 2485 268 0 0 0.18 0.18 {}
T {NOR2 p, series} 2485 348 0 0 0.18 0.18 {}
T {minimum logic} 2485 488 0 0 0.18 0.18 {}
T {minimum logic} 2645 488 0 0 0.18 0.18 {}
T {NOR2 p, series} 2885 268 0 0 0.18 0.18 {}
T {NOR2 p, series} 2885 348 0 0 0.18 0.18 {}
T {minimum logic} 2885 488 0 0 0.18 0.18 {}
T {minimum logic} 3045 488 0 0 0.18 0.18 {}
T {NOR2 p, series} 3285 268 0 0 0.18 0.18 {}
T {NOR2 p, series} 3285 348 0 0 0.18 0.18 {}
T {minimum logic} 3285 488 0 0 0.18 0.18 {}
T {minimum logic} 3445 488 0 0 0.18 0.18 {}
T {Outputs} 1960 640 0 0 0.3 0.3 {}
T {EARLY follows the INP side. LATE balances the load on QAB. DONE is high once either side has set.} 1960 680 0 0 0.18 0.18 {}
T {drives about 10 fF} 2085 788 0 0 0.18 0.18 {}
T {drives about 10 fF} 2085 908 0 0 0.18 0.18 {}
T {same load as QAB sees} 2485 788 0 0 0.18 0.18 {}
T {same load as QAB sees} 2485 908 0 0 0.18 0.18 {}
T {NAND2 p} 2925 788 0 0 0.18 0.18 {}
T {NAND2 p} 3085 788 0 0 0.18 0.18 {}
T {NAND2 n, series} 2925 908 0 0 0.18 0.18 {}
T {NAND2 n, series} 2925 1008 0 0 0.18 0.18 {}
C {ipin.sym} -440 -480 0 0 {name=p1 lab=INP}
C {ipin.sym} -440 -440 0 0 {name=p2 lab=INN}
C {ipin.sym} -440 -400 0 0 {name=p3 lab=STROBE}
C {ipin.sym} -440 -360 0 0 {name=p4 lab=RESET}
C {opin.sym} -440 -320 0 0 {name=p5 lab=EARLY}
C {opin.sym} -440 -280 0 0 {name=p6 lab=DONE}
C {iopin.sym} -440 -240 0 0 {name=p7 lab=VDDC}
C {iopin.sym} -440 -200 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -300 0 0 {name=MBIAS l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 120 -300 120 -330 {}
N 120 -330 120 -350 {}
C {lab_pin.sym} 120 -350 0 1 {name=l1 sig_type=std_logic lab=VDDC}
N 80 -300 40 -300 {}
N 40 -300 40 -240 {}
N 40 -240 120 -240 {}
N 120 -270 120 -240 {}
N 40 -300 40 -420 {}
N 40 -420 260 -420 {}
N 260 -420 460 -420 {}
C {lab_pin.sym} 460 -420 0 1 {name=l2 sig_type=std_logic lab=BIAS}
C {sg13g2_pr/rhigh.sym} 120 -160 0 0 {name=RBIAS w=2u l=40u model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 120 -240 120 -190 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -40 0 0 {name=MFOOT l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 120 -130 120 -70 {}
N 120 -40 120 -10 {}
N 120 -10 120 10 {}
C {lab_pin.sym} 120 10 0 1 {name=l3 sig_type=std_logic lab=VSS}
N 80 -40 40 -40 {}
C {lab_pin.sym} 40 -40 0 0 {name=l4 sig_type=std_logic lab=STROBE}
C {lab_pin.sym} 120 -100 0 1 {name=l5 sig_type=std_logic lab=FOOT}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=MINP l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 320 -330 320 -360 {}
C {lab_pin.sym} 320 -360 0 1 {name=l6 sig_type=std_logic lab=INP}
N 280 -300 260 -300 {}
N 260 -300 260 -420 {}
N 320 -300 350 -300 {}
C {lab_pin.sym} 350 -300 0 1 {name=l7 sig_type=std_logic lab=VDDC}
C {sg13g2_pr/rhigh.sym} 320 -160 0 0 {name=RA w=2u l=40u model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 320 -270 320 -240 {}
N 320 -240 320 -190 {}
C {lab_pin.sym} 320 -240 0 1 {name=l8 sig_type=std_logic lab=XA}
N 320 -130 320 -110 {}
C {lab_pin.sym} 320 -110 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -300 0 0 {name=MINN l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 520 -330 520 -360 {}
C {lab_pin.sym} 520 -360 0 1 {name=l10 sig_type=std_logic lab=INN}
N 480 -300 460 -300 {}
N 460 -300 460 -420 {}
N 520 -300 550 -300 {}
C {lab_pin.sym} 550 -300 0 1 {name=l11 sig_type=std_logic lab=VDDC}
C {sg13g2_pr/rhigh.sym} 520 -160 0 0 {name=RB w=2u l=40u model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 520 -270 520 -240 {}
N 520 -240 520 -190 {}
C {lab_pin.sym} 520 -240 0 1 {name=l12 sig_type=std_logic lab=XB}
N 520 -130 520 -110 {}
C {lab_pin.sym} 520 -110 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 260 0 0 {name=M4 l=1.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 380 0 0 {name=M5 l=1.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 60 260 60 230 {}
N 60 380 60 410 {}
N 60 230 60 210 {}
C {lab_pin.sym} 60 210 0 1 {name=l14 sig_type=std_logic lab=VDDC}
N 60 410 60 430 {}
C {lab_pin.sym} 60 430 0 1 {name=l15 sig_type=std_logic lab=VSS}
N 60 290 60 350 {}
N 60 320 200 320 {}
C {lab_pin.sym} 200 320 0 1 {name=l16 sig_type=std_logic lab=W1}
N 20 260 0 260 {}
N 0 260 0 380 {}
N 0 380 20 380 {}
N 0 320 -40 320 {}
C {lab_pin.sym} -40 320 0 0 {name=l17 sig_type=std_logic lab=STROBE}
C {sg13g2_pr/cap_cmim.sym} 200 420 0 0 {name=C1 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
N 200 320 200 390 {}
N 200 450 200 470 {}
C {lab_pin.sym} 200 470 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 260 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 380 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 500 260 500 230 {}
N 500 380 500 410 {}
N 500 230 500 210 {}
C {lab_pin.sym} 500 210 0 1 {name=l19 sig_type=std_logic lab=VDDC}
N 500 410 500 430 {}
C {lab_pin.sym} 500 430 0 1 {name=l20 sig_type=std_logic lab=VSS}
N 500 290 500 350 {}
N 500 320 640 320 {}
C {lab_pin.sym} 640 320 0 1 {name=l21 sig_type=std_logic lab=LATCH_CLOCK}
N 460 260 440 260 {}
N 440 260 440 380 {}
N 440 380 460 380 {}
N 440 320 400 320 {}
C {lab_pin.sym} 400 320 0 0 {name=l22 sig_type=std_logic lab=W1}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 260 0 0 {name=M8 l=1.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 380 0 0 {name=M9 l=1.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 940 260 940 230 {}
N 940 380 940 410 {}
N 940 230 940 210 {}
C {lab_pin.sym} 940 210 0 1 {name=l23 sig_type=std_logic lab=VDDC}
N 940 410 940 430 {}
C {lab_pin.sym} 940 430 0 1 {name=l24 sig_type=std_logic lab=VSS}
N 940 290 940 350 {}
N 940 320 1080 320 {}
C {lab_pin.sym} 1080 320 0 1 {name=l25 sig_type=std_logic lab=W3}
N 900 260 880 260 {}
N 880 260 880 380 {}
N 880 380 900 380 {}
N 880 320 840 320 {}
C {lab_pin.sym} 840 320 0 0 {name=l26 sig_type=std_logic lab=LATCH_CLOCK}
C {sg13g2_pr/cap_cmim.sym} 1080 420 0 0 {name=C2 model=cap_cmim w=4.5u l=4.5u m=1 spiceprefix=X}
N 1080 320 1080 390 {}
N 1080 450 1080 470 {}
C {lab_pin.sym} 1080 470 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 260 0 0 {name=M10 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 380 0 0 {name=M11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1380 260 1380 230 {}
N 1380 380 1380 410 {}
N 1380 230 1380 210 {}
C {lab_pin.sym} 1380 210 0 1 {name=l28 sig_type=std_logic lab=VDDC}
N 1380 410 1380 430 {}
C {lab_pin.sym} 1380 430 0 1 {name=l29 sig_type=std_logic lab=VSS}
N 1380 290 1380 350 {}
N 1380 320 1520 320 {}
C {lab_pin.sym} 1520 320 0 1 {name=l30 sig_type=std_logic lab=CLOSED}
N 1340 260 1320 260 {}
N 1320 260 1320 380 {}
N 1320 380 1340 380 {}
N 1320 320 1280 320 {}
C {lab_pin.sym} 1280 320 0 0 {name=l31 sig_type=std_logic lab=W3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -380 0 0 {name=M17 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -380 0 0 {name=M18 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -260 0 0 {name=M15 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -260 0 0 {name=M16 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -140 0 0 {name=M13 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -140 0 0 {name=M14 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 -20 0 0 {name=M12 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1020 -380 1020 -410 {}
N 1020 -410 1020 -430 {}
C {lab_pin.sym} 1020 -430 0 1 {name=l32 sig_type=std_logic lab=VDDC}
N 1420 -380 1420 -410 {}
N 1420 -410 1420 -430 {}
C {lab_pin.sym} 1420 -430 0 1 {name=l33 sig_type=std_logic lab=VDDC}
N 1020 -350 1020 -290 {}
N 1420 -350 1420 -290 {}
N 1020 -230 1020 -170 {}
N 1420 -230 1420 -170 {}
N 1020 -260 1040 -260 {}
C {lab_pin.sym} 1040 -260 0 1 {name=l34 sig_type=std_logic lab=VSS}
N 1420 -260 1440 -260 {}
C {lab_pin.sym} 1440 -260 0 1 {name=l35 sig_type=std_logic lab=VSS}
N 1020 -140 1040 -140 {}
C {lab_pin.sym} 1040 -140 0 1 {name=l36 sig_type=std_logic lab=VSS}
N 1420 -140 1440 -140 {}
C {lab_pin.sym} 1440 -140 0 1 {name=l37 sig_type=std_logic lab=VSS}
N 1020 -110 1020 -80 {}
N 1020 -80 1200 -80 {}
N 1200 -80 1200 -50 {}
N 1420 -110 1420 -80 {}
N 1420 -80 1200 -80 {}
C {lab_pin.sym} 1200 -80 0 1 {name=l38 sig_type=std_logic lab=TAIL}
N 1200 -20 1200 10 {}
N 1200 10 1200 30 {}
C {lab_pin.sym} 1200 30 0 1 {name=l39 sig_type=std_logic lab=VSS}
N 1160 -20 1120 -20 {}
C {lab_pin.sym} 1120 -20 0 0 {name=l40 sig_type=std_logic lab=LATCH_CLOCK}
C {lab_pin.sym} 1020 -320 0 1 {name=l41 sig_type=std_logic lab=OA}
C {lab_pin.sym} 1420 -320 0 1 {name=l42 sig_type=std_logic lab=OB}
C {lab_pin.sym} 1020 -200 0 1 {name=l43 sig_type=std_logic lab=DA}
C {lab_pin.sym} 1420 -200 0 1 {name=l44 sig_type=std_logic lab=DB}
N 980 -380 960 -380 {}
C {lab_pin.sym} 960 -380 0 0 {name=l45 sig_type=std_logic lab=OB}
N 980 -260 960 -260 {}
C {lab_pin.sym} 960 -260 0 0 {name=l46 sig_type=std_logic lab=OB}
N 1380 -380 1360 -380 {}
C {lab_pin.sym} 1360 -380 0 0 {name=l47 sig_type=std_logic lab=OA}
N 1380 -260 1360 -260 {}
C {lab_pin.sym} 1360 -260 0 0 {name=l48 sig_type=std_logic lab=OA}
N 980 -140 960 -140 {}
C {lab_pin.sym} 960 -140 0 0 {name=l49 sig_type=std_logic lab=XA}
N 1380 -140 1360 -140 {}
C {lab_pin.sym} 1360 -140 0 0 {name=l50 sig_type=std_logic lab=XB}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 -380 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1680 -380 1680 -410 {}
N 1680 -410 1680 -430 {}
C {lab_pin.sym} 1680 -430 0 1 {name=l51 sig_type=std_logic lab=VDDC}
N 1680 -350 1680 -330 {}
C {lab_pin.sym} 1680 -330 0 1 {name=l52 sig_type=std_logic lab=OA}
N 1640 -380 1610 -380 {}
C {lab_pin.sym} 1610 -380 0 0 {name=l53 sig_type=std_logic lab=LATCH_CLOCK}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 -380 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1880 -380 1880 -410 {}
N 1880 -410 1880 -430 {}
C {lab_pin.sym} 1880 -430 0 1 {name=l54 sig_type=std_logic lab=VDDC}
N 1880 -350 1880 -330 {}
C {lab_pin.sym} 1880 -330 0 1 {name=l55 sig_type=std_logic lab=OB}
N 1840 -380 1810 -380 {}
C {lab_pin.sym} 1810 -380 0 0 {name=l56 sig_type=std_logic lab=LATCH_CLOCK}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 -200 0 0 {name=M21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1680 -200 1680 -230 {}
N 1680 -230 1680 -250 {}
C {lab_pin.sym} 1680 -250 0 1 {name=l57 sig_type=std_logic lab=VDDC}
N 1680 -170 1680 -150 {}
C {lab_pin.sym} 1680 -150 0 1 {name=l58 sig_type=std_logic lab=DA}
N 1640 -200 1610 -200 {}
C {lab_pin.sym} 1610 -200 0 0 {name=l59 sig_type=std_logic lab=LATCH_CLOCK}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 -200 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1880 -200 1880 -230 {}
N 1880 -230 1880 -250 {}
C {lab_pin.sym} 1880 -250 0 1 {name=l60 sig_type=std_logic lab=VDDC}
N 1880 -170 1880 -150 {}
C {lab_pin.sym} 1880 -150 0 1 {name=l61 sig_type=std_logic lab=DB}
N 1840 -200 1810 -200 {}
C {lab_pin.sym} 1810 -200 0 0 {name=l62 sig_type=std_logic lab=LATCH_CLOCK}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 -420 0 0 {name=M23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 -300 0 0 {name=M24 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2060 -420 2060 -450 {}
N 2060 -300 2060 -270 {}
N 2060 -450 2060 -470 {}
C {lab_pin.sym} 2060 -470 0 1 {name=l63 sig_type=std_logic lab=VDDC}
N 2060 -270 2060 -250 {}
C {lab_pin.sym} 2060 -250 0 1 {name=l64 sig_type=std_logic lab=VSS}
N 2060 -390 2060 -330 {}
N 2060 -360 2200 -360 {}
C {lab_pin.sym} 2200 -360 0 1 {name=l65 sig_type=std_logic lab=HA}
N 2020 -420 2000 -420 {}
N 2000 -420 2000 -300 {}
N 2000 -300 2020 -300 {}
N 2000 -360 1960 -360 {}
C {lab_pin.sym} 1960 -360 0 0 {name=l66 sig_type=std_logic lab=OA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 -120 0 0 {name=M25 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 0 0 0 {name=M26 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2060 -120 2060 -150 {}
N 2060 0 2060 30 {}
N 2060 -150 2060 -170 {}
C {lab_pin.sym} 2060 -170 0 1 {name=l67 sig_type=std_logic lab=VDDC}
N 2060 30 2060 50 {}
C {lab_pin.sym} 2060 50 0 1 {name=l68 sig_type=std_logic lab=VSS}
N 2060 -90 2060 -30 {}
N 2060 -60 2200 -60 {}
C {lab_pin.sym} 2200 -60 0 1 {name=l69 sig_type=std_logic lab=HB}
N 2020 -120 2000 -120 {}
N 2000 -120 2000 0 {}
N 2000 0 2020 0 {}
N 2000 -60 1960 -60 {}
C {lab_pin.sym} 1960 -60 0 0 {name=l70 sig_type=std_logic lab=OB}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 -440 0 0 {name=M27 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2580 -440 2600 -440 {}
C {lab_pin.sym} 2600 -440 0 1 {name=l71 sig_type=std_logic lab=VDDC}
N 2540 -440 2520 -440 {}
C {lab_pin.sym} 2520 -440 0 0 {name=l72 sig_type=std_logic lab=OA}
N 2580 -470 2580 -490 {}
C {lab_pin.sym} 2580 -490 0 1 {name=l73 sig_type=std_logic lab=VDDC}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 -360 0 0 {name=M28 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2580 -360 2600 -360 {}
C {lab_pin.sym} 2600 -360 0 1 {name=l74 sig_type=std_logic lab=VDDC}
N 2540 -360 2520 -360 {}
C {lab_pin.sym} 2520 -360 0 0 {name=l75 sig_type=std_logic lab=HB}
N 2580 -410 2580 -390 {}
C {lab_pin.sym} 2580 -400 0 0 {name=l76 sig_type=std_logic lab=SA1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 -280 0 0 {name=M29 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2580 -280 2600 -280 {}
C {lab_pin.sym} 2600 -280 0 1 {name=l77 sig_type=std_logic lab=VDDC}
N 2540 -280 2520 -280 {}
C {lab_pin.sym} 2520 -280 0 0 {name=l78 sig_type=std_logic lab=CLOSED}
N 2580 -330 2580 -310 {}
C {lab_pin.sym} 2580 -320 0 0 {name=l79 sig_type=std_logic lab=SA2}
N 2580 -250 2580 -190 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 -140 0 0 {name=M30 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2580 -140 2580 -110 {}
N 2580 -170 2580 -190 {}
N 2580 -110 2580 -90 {}
N 2540 -140 2520 -140 {}
C {lab_pin.sym} 2520 -140 0 0 {name=l80 sig_type=std_logic lab=OA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2720 -140 0 0 {name=M31 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2740 -140 2740 -110 {}
N 2740 -170 2740 -190 {}
N 2740 -110 2740 -90 {}
N 2700 -140 2680 -140 {}
C {lab_pin.sym} 2680 -140 0 0 {name=l81 sig_type=std_logic lab=HB}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 -140 0 0 {name=M32 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2900 -140 2900 -110 {}
N 2900 -170 2900 -190 {}
N 2900 -110 2900 -90 {}
N 2860 -140 2840 -140 {}
C {lab_pin.sym} 2840 -140 0 0 {name=l82 sig_type=std_logic lab=CLOSED}
N 2580 -190 2900 -190 {}
N 2580 -90 2900 -90 {}
C {lab_pin.sym} 2900 -90 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2900 -190 0 1 {name=l84 sig_type=std_logic lab=SETA}
C {sg13g2_pr/sg13_lv_pmos.sym} 3160 -440 0 0 {name=M33 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3180 -440 3200 -440 {}
C {lab_pin.sym} 3200 -440 0 1 {name=l85 sig_type=std_logic lab=VDDC}
N 3140 -440 3120 -440 {}
C {lab_pin.sym} 3120 -440 0 0 {name=l86 sig_type=std_logic lab=OB}
N 3180 -470 3180 -490 {}
C {lab_pin.sym} 3180 -490 0 1 {name=l87 sig_type=std_logic lab=VDDC}
C {sg13g2_pr/sg13_lv_pmos.sym} 3160 -360 0 0 {name=M34 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3180 -360 3200 -360 {}
C {lab_pin.sym} 3200 -360 0 1 {name=l88 sig_type=std_logic lab=VDDC}
N 3140 -360 3120 -360 {}
C {lab_pin.sym} 3120 -360 0 0 {name=l89 sig_type=std_logic lab=HA}
N 3180 -410 3180 -390 {}
C {lab_pin.sym} 3180 -400 0 0 {name=l90 sig_type=std_logic lab=SB1}
C {sg13g2_pr/sg13_lv_pmos.sym} 3160 -280 0 0 {name=M35 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3180 -280 3200 -280 {}
C {lab_pin.sym} 3200 -280 0 1 {name=l91 sig_type=std_logic lab=VDDC}
N 3140 -280 3120 -280 {}
C {lab_pin.sym} 3120 -280 0 0 {name=l92 sig_type=std_logic lab=CLOSED}
N 3180 -330 3180 -310 {}
C {lab_pin.sym} 3180 -320 0 0 {name=l93 sig_type=std_logic lab=SB2}
N 3180 -250 3180 -190 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3160 -140 0 0 {name=M36 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3180 -140 3180 -110 {}
N 3180 -170 3180 -190 {}
N 3180 -110 3180 -90 {}
N 3140 -140 3120 -140 {}
C {lab_pin.sym} 3120 -140 0 0 {name=l94 sig_type=std_logic lab=OB}
C {sg13g2_pr/sg13_lv_nmos.sym} 3320 -140 0 0 {name=M37 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3340 -140 3340 -110 {}
N 3340 -170 3340 -190 {}
N 3340 -110 3340 -90 {}
N 3300 -140 3280 -140 {}
C {lab_pin.sym} 3280 -140 0 0 {name=l95 sig_type=std_logic lab=HA}
C {sg13g2_pr/sg13_lv_nmos.sym} 3480 -140 0 0 {name=M38 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3500 -140 3500 -110 {}
N 3500 -170 3500 -190 {}
N 3500 -110 3500 -90 {}
N 3460 -140 3440 -140 {}
C {lab_pin.sym} 3440 -140 0 0 {name=l96 sig_type=std_logic lab=CLOSED}
N 3180 -190 3500 -190 {}
N 3180 -90 3500 -90 {}
C {lab_pin.sym} 3500 -90 0 1 {name=l97 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3500 -190 0 1 {name=l98 sig_type=std_logic lab=SETB}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 260 0 0 {name=M39 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2060 260 2080 260 {}
C {lab_pin.sym} 2080 260 0 1 {name=l99 sig_type=std_logic lab=VDDC}
N 2020 260 2000 260 {}
C {lab_pin.sym} 2000 260 0 0 {name=l100 sig_type=std_logic lab=RESET}
N 2060 230 2060 210 {}
C {lab_pin.sym} 2060 210 0 1 {name=l101 sig_type=std_logic lab=VDDC}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 340 0 0 {name=M40 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2060 340 2080 340 {}
C {lab_pin.sym} 2080 340 0 1 {name=l102 sig_type=std_logic lab=VDDC}
N 2020 340 2000 340 {}
C {lab_pin.sym} 2000 340 0 0 {name=l103 sig_type=std_logic lab=QAB}
N 2060 290 2060 310 {}
C {lab_pin.sym} 2060 300 0 0 {name=l104 sig_type=std_logic lab=QA1}
N 2060 370 2060 430 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 480 0 0 {name=M41 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2060 480 2060 510 {}
N 2060 450 2060 430 {}
N 2060 510 2060 530 {}
N 2020 480 2000 480 {}
C {lab_pin.sym} 2000 480 0 0 {name=l105 sig_type=std_logic lab=RESET}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 480 0 0 {name=M42 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2220 480 2220 510 {}
N 2220 450 2220 430 {}
N 2220 510 2220 530 {}
N 2180 480 2160 480 {}
C {lab_pin.sym} 2160 480 0 0 {name=l106 sig_type=std_logic lab=QAB}
N 2060 430 2220 430 {}
N 2060 530 2220 530 {}
C {lab_pin.sym} 2220 530 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 430 0 1 {name=l108 sig_type=std_logic lab=QA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2440 260 0 0 {name=M43 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2460 260 2480 260 {}
C {lab_pin.sym} 2480 260 0 1 {name=l109 sig_type=std_logic lab=VDDC}
N 2420 260 2400 260 {}
C {lab_pin.sym} 2400 260 0 0 {name=l110 sig_type=std_logic lab=SETA}
N 2460 230 2460 210 {}
C {lab_pin.sym} 2460 210 0 1 {name=l111 sig_type=std_logic lab=VDDC}
C {sg13g2_pr/sg13_lv_pmos.sym} 2440 340 0 0 {name=M44 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2460 340 2480 340 {}
C {lab_pin.sym} 2480 340 0 1 {name=l112 sig_type=std_logic lab=VDDC}
N 2420 340 2400 340 {}
C {lab_pin.sym} 2400 340 0 0 {name=l113 sig_type=std_logic lab=QA}
N 2460 290 2460 310 {}
C {lab_pin.sym} 2460 300 0 0 {name=l114 sig_type=std_logic lab=QAB1}
N 2460 370 2460 430 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 480 0 0 {name=M45 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2460 480 2460 510 {}
N 2460 450 2460 430 {}
N 2460 510 2460 530 {}
N 2420 480 2400 480 {}
C {lab_pin.sym} 2400 480 0 0 {name=l115 sig_type=std_logic lab=SETA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 480 0 0 {name=M46 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2620 480 2620 510 {}
N 2620 450 2620 430 {}
N 2620 510 2620 530 {}
N 2580 480 2560 480 {}
C {lab_pin.sym} 2560 480 0 0 {name=l116 sig_type=std_logic lab=QA}
N 2460 430 2620 430 {}
N 2460 530 2620 530 {}
C {lab_pin.sym} 2620 530 0 1 {name=l117 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2620 430 0 1 {name=l118 sig_type=std_logic lab=QAB}
C {sg13g2_pr/sg13_lv_pmos.sym} 2840 260 0 0 {name=M47 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2860 260 2880 260 {}
C {lab_pin.sym} 2880 260 0 1 {name=l119 sig_type=std_logic lab=VDDC}
N 2820 260 2800 260 {}
C {lab_pin.sym} 2800 260 0 0 {name=l120 sig_type=std_logic lab=RESET}
N 2860 230 2860 210 {}
C {lab_pin.sym} 2860 210 0 1 {name=l121 sig_type=std_logic lab=VDDC}
C {sg13g2_pr/sg13_lv_pmos.sym} 2840 340 0 0 {name=M48 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2860 340 2880 340 {}
C {lab_pin.sym} 2880 340 0 1 {name=l122 sig_type=std_logic lab=VDDC}
N 2820 340 2800 340 {}
C {lab_pin.sym} 2800 340 0 0 {name=l123 sig_type=std_logic lab=QBB}
N 2860 290 2860 310 {}
C {lab_pin.sym} 2860 300 0 0 {name=l124 sig_type=std_logic lab=QB1}
N 2860 370 2860 430 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2840 480 0 0 {name=M49 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2860 480 2860 510 {}
N 2860 450 2860 430 {}
N 2860 510 2860 530 {}
N 2820 480 2800 480 {}
C {lab_pin.sym} 2800 480 0 0 {name=l125 sig_type=std_logic lab=RESET}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 480 0 0 {name=M50 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3020 480 3020 510 {}
N 3020 450 3020 430 {}
N 3020 510 3020 530 {}
N 2980 480 2960 480 {}
C {lab_pin.sym} 2960 480 0 0 {name=l126 sig_type=std_logic lab=QBB}
N 2860 430 3020 430 {}
N 2860 530 3020 530 {}
C {lab_pin.sym} 3020 530 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020 430 0 1 {name=l128 sig_type=std_logic lab=QB}
C {sg13g2_pr/sg13_lv_pmos.sym} 3240 260 0 0 {name=M51 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3260 260 3280 260 {}
C {lab_pin.sym} 3280 260 0 1 {name=l129 sig_type=std_logic lab=VDDC}
N 3220 260 3200 260 {}
C {lab_pin.sym} 3200 260 0 0 {name=l130 sig_type=std_logic lab=SETB}
N 3260 230 3260 210 {}
C {lab_pin.sym} 3260 210 0 1 {name=l131 sig_type=std_logic lab=VDDC}
C {sg13g2_pr/sg13_lv_pmos.sym} 3240 340 0 0 {name=M52 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3260 340 3280 340 {}
C {lab_pin.sym} 3280 340 0 1 {name=l132 sig_type=std_logic lab=VDDC}
N 3220 340 3200 340 {}
C {lab_pin.sym} 3200 340 0 0 {name=l133 sig_type=std_logic lab=QB}
N 3260 290 3260 310 {}
C {lab_pin.sym} 3260 300 0 0 {name=l134 sig_type=std_logic lab=QBB1}
N 3260 370 3260 430 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3240 480 0 0 {name=M53 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3260 480 3260 510 {}
N 3260 450 3260 430 {}
N 3260 510 3260 530 {}
N 3220 480 3200 480 {}
C {lab_pin.sym} 3200 480 0 0 {name=l135 sig_type=std_logic lab=SETB}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 480 0 0 {name=M54 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3420 480 3420 510 {}
N 3420 450 3420 430 {}
N 3420 510 3420 530 {}
N 3380 480 3360 480 {}
C {lab_pin.sym} 3360 480 0 0 {name=l136 sig_type=std_logic lab=QB}
N 3260 430 3420 430 {}
N 3260 530 3420 530 {}
C {lab_pin.sym} 3420 530 0 1 {name=l137 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3420 430 0 1 {name=l138 sig_type=std_logic lab=QBB}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 780 0 0 {name=M55 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 900 0 0 {name=M56 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2060 780 2060 750 {}
N 2060 900 2060 930 {}
N 2060 750 2060 730 {}
C {lab_pin.sym} 2060 730 0 1 {name=l139 sig_type=std_logic lab=VDDC}
N 2060 930 2060 950 {}
C {lab_pin.sym} 2060 950 0 1 {name=l140 sig_type=std_logic lab=VSS}
N 2060 810 2060 870 {}
N 2060 840 2200 840 {}
C {lab_pin.sym} 2200 840 0 1 {name=l141 sig_type=std_logic lab=EARLY}
N 2020 780 2000 780 {}
N 2000 780 2000 900 {}
N 2000 900 2020 900 {}
N 2000 840 1960 840 {}
C {lab_pin.sym} 1960 840 0 0 {name=l142 sig_type=std_logic lab=QAB}
C {sg13g2_pr/sg13_lv_pmos.sym} 2440 780 0 0 {name=M57 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 900 0 0 {name=M58 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2460 780 2460 750 {}
N 2460 900 2460 930 {}
N 2460 750 2460 730 {}
C {lab_pin.sym} 2460 730 0 1 {name=l143 sig_type=std_logic lab=VDDC}
N 2460 930 2460 950 {}
C {lab_pin.sym} 2460 950 0 1 {name=l144 sig_type=std_logic lab=VSS}
N 2460 810 2460 870 {}
N 2460 840 2600 840 {}
C {lab_pin.sym} 2600 840 0 1 {name=l145 sig_type=std_logic lab=LATE}
N 2420 780 2400 780 {}
N 2400 780 2400 900 {}
N 2400 900 2420 900 {}
N 2400 840 2360 840 {}
C {lab_pin.sym} 2360 840 0 0 {name=l146 sig_type=std_logic lab=QBB}
C {sg13g2_pr/sg13_lv_pmos.sym} 2880 780 0 0 {name=M59 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3040 780 0 0 {name=M60 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2900 780 2900 750 {}
N 2900 750 2900 730 {}
C {lab_pin.sym} 2900 730 0 1 {name=l147 sig_type=std_logic lab=VDDC}
N 3060 780 3060 750 {}
N 3060 750 3060 730 {}
C {lab_pin.sym} 3060 730 0 1 {name=l148 sig_type=std_logic lab=VDDC}
N 2860 780 2840 780 {}
C {lab_pin.sym} 2840 780 0 0 {name=l149 sig_type=std_logic lab=QAB}
N 3020 780 3000 780 {}
C {lab_pin.sym} 3000 780 0 0 {name=l150 sig_type=std_logic lab=QBB}
N 2900 810 2900 840 {}
N 2900 840 3060 840 {}
N 3060 810 3060 840 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 900 0 0 {name=M61 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 1000 0 0 {name=M62 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2900 840 2900 870 {}
N 2900 930 2900 970 {}
C {lab_pin.sym} 2900 950 0 0 {name=l151 sig_type=std_logic lab=DN1}
N 2900 900 2920 900 {}
C {lab_pin.sym} 2920 900 0 1 {name=l152 sig_type=std_logic lab=VSS}
N 2900 1000 2900 1030 {}
N 2900 1030 2900 1050 {}
C {lab_pin.sym} 2900 1050 0 1 {name=l153 sig_type=std_logic lab=VSS}
N 2860 900 2840 900 {}
C {lab_pin.sym} 2840 900 0 0 {name=l154 sig_type=std_logic lab=QAB}
N 2860 1000 2840 1000 {}
C {lab_pin.sym} 2840 1000 0 0 {name=l155 sig_type=std_logic lab=QBB}
N 3060 840 3120 840 {}
C {lab_pin.sym} 3120 840 0 1 {name=l156 sig_type=std_logic lab=DONE}
