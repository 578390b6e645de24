v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
deadtime.sch   dead time, gate interlock and comparator strobe
----------------------------------------------------------------} -600 -400 0 0 0.35 0.35 {}
T {Gate sensing} -100 -240 0 0 0.3 0.3 {}
T {p twice n, trips near half the rail} -40 270 0 0 0.18 0.18 {}
T {strong p, weak n, high threshold} 130 300 0 0 0.18 0.18 {}
T {nFET interlock, NDRV only once GP is off} 380 -240 0 0 0.3 0.3 {}
T {minimum logic} 420 270 0 0 0.18 0.18 {}
T {NOR2, drives the driver input} 600 270 0 0 0.18 0.18 {}
T {pFET interlock and dead time} 920 -240 0 0 0.3 0.3 {}
T {rppd 15 kOhm, with C1} 990 90 0 0 0.18 0.18 {}
T {MIM 38 fF, most of the dead time} 990 225 0 0 0.18 0.18 {}
T {long L limits the crowbar on the ramp} 1180 270 0 0 0.18 0.18 {}
T {minimum logic} 1420 270 0 0 0.18 0.18 {}
T {NOR2, drives the driver input} 1600 270 0 0 0.18 0.18 {}
T {Strobe pulse, delayed from GP off} 1920 -240 0 0 0.3 0.3 {}
T {low resistance next to R2} 1960 270 0 0 0.18 0.18 {}
T {rppd 26 kOhm, with C2} 2150 90 0 0 0.18 0.18 {}
T {MIM 54 fF, the strobe delay} 2150 225 0 0 0.18 0.18 {}
T {long L limits the crowbar on the ramp} 2340 270 0 0 0.18 0.18 {}
T {low resistance next to R3} 2560 270 0 0 0.18 0.18 {}
T {rppd 46 kOhm, with C3} 2750 90 0 0 0.18 0.18 {}
T {MIM 130 fF, the strobe width} 2750 225 0 0 0.18 0.18 {}
T {long L limits the crowbar on the ramp} 2940 270 0 0 0.18 0.18 {}
T {minimum logic} 3080 270 0 0 0.18 0.18 {}
T {NOR2, high between OPEN_N and CLOSE} 3260 270 0 0 0.18 0.18 {}
T {buffer, taper 3} 3580 270 0 0 0.18 0.18 {}
T {drives the comparator clocks} 3720 270 0 0 0.18 0.18 {}
T {Estimated wire loads} -100 480 0 0 0.3 0.3 {}
C {ipin.sym} -700 -260 0 0 {name=p1 lab=NON}
C {ipin.sym} -700 -220 0 0 {name=p2 lab=PON}
C {ipin.sym} -700 -180 0 0 {name=p3 lab=GN_SENSE}
C {ipin.sym} -700 -140 0 0 {name=p4 lab=GP_SENSE}
C {opin.sym} -700 -100 0 0 {name=p5 lab=NDRV}
C {opin.sym} -700 -60 0 0 {name=p6 lab=PDRV}
C {opin.sym} -700 -20 0 0 {name=p7 lab=STROBE}
C {iopin.sym} -700 20 0 0 {name=p8 lab=VDDC}
C {iopin.sym} -700 60 0 0 {name=p9 lab=VSS}
C {lab_pin.sym} -120 -100 0 0 {name=l1 sig_type=std_logic lab=VDDC}
C {lab_pin.sym} -120 400 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -40 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 20 80 0 0 {name=l3 sig_type=std_logic lab=GN_LOW}
C {lab_pin.sym} -80 80 0 0 {name=l4 sig_type=std_logic lab=GN_SENSE}
C {lab_pin.sym} 60 80 0 1 {name=l5 sig_type=std_logic lab=GN_LOW}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -40 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=M4 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 220 80 0 0 {name=l6 sig_type=std_logic lab=GP_ON}
C {lab_pin.sym} 120 80 0 0 {name=l7 sig_type=std_logic lab=GP_SENSE}
C {lab_pin.sym} 260 80 0 1 {name=l8 sig_type=std_logic lab=GP_ON}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -40 0 0 {name=M5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 200 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 480 80 0 0 {name=l9 sig_type=std_logic lab=NON_N}
C {lab_pin.sym} 400 80 0 0 {name=l10 sig_type=std_logic lab=NON}
C {lab_pin.sym} 520 80 0 1 {name=l11 sig_type=std_logic lab=NON_N}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -40 0 0 {name=M7 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -40 0 0 {name=l12 sig_type=std_logic lab=NON_N}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 60 0 0 {name=M8 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 60 0 0 {name=l13 sig_type=std_logic lab=GP_ON}
C {lab_pin.sym} 690 60 0 1 {name=l14 sig_type=std_logic lab=VDDC}
C {lab_wire.sym} 610 -10 0 0 {name=l15 sig_type=std_logic lab=ND1}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 200 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 200 0 0 {name=l16 sig_type=std_logic lab=NON_N}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 200 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 200 0 0 {name=l17 sig_type=std_logic lab=GP_ON}
C {lab_wire.sym} 760 130 0 0 {name=l18 sig_type=std_logic lab=NDRV}
C {lab_pin.sym} 820 130 0 1 {name=l19 sig_type=std_logic lab=NDRV}
C {sg13g2_pr/rppd.sym} 960 110 0 0 {name=R1 w=0.5e-6 l=28.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 960 230 0 0 {name=C1 model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_wire.sym} 960 170 0 0 {name=l20 sig_type=std_logic lab=GN_RAMP}
C {lab_pin.sym} 960 40 0 0 {name=l21 sig_type=std_logic lab=GN_LOW}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 -40 0 0 {name=M11 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 200 0 0 {name=M12 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 1240 80 0 0 {name=l22 sig_type=std_logic lab=GN_RAMP_N}
C {lab_pin.sym} 1280 80 0 1 {name=l23 sig_type=std_logic lab=GN_RAMP_N}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 -40 0 0 {name=M13 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 200 0 0 {name=M14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 1480 80 0 0 {name=l24 sig_type=std_logic lab=PON_N}
C {lab_pin.sym} 1400 80 0 0 {name=l25 sig_type=std_logic lab=PON}
C {lab_pin.sym} 1520 80 0 1 {name=l26 sig_type=std_logic lab=PON_N}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 -40 0 0 {name=M15 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -40 0 0 {name=l27 sig_type=std_logic lab=PON_N}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 60 0 0 {name=M16 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 60 0 0 {name=l28 sig_type=std_logic lab=GN_RAMP_N}
C {lab_pin.sym} 1690 60 0 1 {name=l29 sig_type=std_logic lab=VDDC}
C {lab_wire.sym} 1610 -10 0 0 {name=l30 sig_type=std_logic lab=PD1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 200 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 200 0 0 {name=l31 sig_type=std_logic lab=PON_N}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 200 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 200 0 0 {name=l32 sig_type=std_logic lab=GN_RAMP_N}
C {lab_wire.sym} 1760 130 0 0 {name=l33 sig_type=std_logic lab=PDRV}
C {lab_pin.sym} 1820 130 0 1 {name=l34 sig_type=std_logic lab=PDRV}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -40 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 200 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 2020 80 0 0 {name=l35 sig_type=std_logic lab=DELAY_DRIVE}
C {lab_pin.sym} 1940 80 0 0 {name=l36 sig_type=std_logic lab=GP_ON}
C {sg13g2_pr/rppd.sym} 2120 110 0 0 {name=R2 w=0.5e-6 l=51e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 2120 230 0 0 {name=C2 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_wire.sym} 2120 170 0 0 {name=l37 sig_type=std_logic lab=DELAY_RAMP}
C {sg13g2_pr/sg13_lv_pmos.sym} 2380 -40 0 0 {name=M23 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 200 0 0 {name=M24 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 2400 80 0 0 {name=l38 sig_type=std_logic lab=OPEN_N}
C {lab_pin.sym} 2440 80 0 1 {name=l39 sig_type=std_logic lab=OPEN_N}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -40 0 0 {name=M25 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 200 0 0 {name=M26 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 2620 80 0 0 {name=l40 sig_type=std_logic lab=WIDTH_DRIVE}
C {lab_pin.sym} 2540 80 0 0 {name=l41 sig_type=std_logic lab=OPEN_N}
C {sg13g2_pr/rppd.sym} 2720 110 0 0 {name=R3 w=0.5e-6 l=90e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 2720 230 0 0 {name=C3 model=cap_cmim w=9.3e-6 l=9.3e-6 m=1 spiceprefix=X}
C {lab_wire.sym} 2720 170 0 0 {name=l42 sig_type=std_logic lab=WIDTH_RAMP}
C {sg13g2_pr/sg13_lv_pmos.sym} 2980 -40 0 0 {name=M27 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2980 200 0 0 {name=M28 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 3000 80 0 0 {name=l43 sig_type=std_logic lab=CLOSE_N}
C {sg13g2_pr/sg13_lv_pmos.sym} 3120 -40 0 0 {name=M29 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 200 0 0 {name=M30 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 3140 80 0 0 {name=l44 sig_type=std_logic lab=CLOSE}
C {lab_pin.sym} 3180 80 0 1 {name=l45 sig_type=std_logic lab=CLOSE}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 -40 0 0 {name=M31 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3280 -40 0 0 {name=l46 sig_type=std_logic lab=OPEN_N}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 60 0 0 {name=M32 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3280 60 0 0 {name=l47 sig_type=std_logic lab=CLOSE}
C {lab_pin.sym} 3350 60 0 1 {name=l48 sig_type=std_logic lab=VDDC}
C {lab_wire.sym} 3270 -10 0 0 {name=l49 sig_type=std_logic lab=SP1}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 200 0 0 {name=M33 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3280 200 0 0 {name=l50 sig_type=std_logic lab=OPEN_N}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 200 0 0 {name=M34 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3380 200 0 0 {name=l51 sig_type=std_logic lab=CLOSE}
C {lab_wire.sym} 3420 130 0 0 {name=l52 sig_type=std_logic lab=STROBE_RAW}
C {sg13g2_pr/sg13_lv_pmos.sym} 3620 -40 0 0 {name=M35 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3620 200 0 0 {name=M36 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 3640 80 0 0 {name=l53 sig_type=std_logic lab=STROBE_N}
C {sg13g2_pr/sg13_lv_pmos.sym} 3760 -40 0 0 {name=M37 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3760 200 0 0 {name=M38 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 3780 80 0 0 {name=l54 sig_type=std_logic lab=STROBE}
C {lab_pin.sym} 3840 80 0 1 {name=l55 sig_type=std_logic lab=STROBE}
C {capa.sym} -100 580 0 0 {name=CW1 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -100 550 0 0 {name=l56 sig_type=std_logic lab=GN_LOW}
C {lab_pin.sym} -100 610 0 0 {name=l57 sig_type=std_logic lab=VSS}
C {capa.sym} 30 580 0 0 {name=CW2 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 30 550 0 0 {name=l58 sig_type=std_logic lab=GP_ON}
C {lab_pin.sym} 30 610 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {capa.sym} 160 580 0 0 {name=CW3 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 160 550 0 0 {name=l60 sig_type=std_logic lab=NON_N}
C {lab_pin.sym} 160 610 0 0 {name=l61 sig_type=std_logic lab=VSS}
C {capa.sym} 290 580 0 0 {name=CW4 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 290 550 0 0 {name=l62 sig_type=std_logic lab=ND1}
C {lab_pin.sym} 290 610 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {capa.sym} 420 580 0 0 {name=CW5 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 420 550 0 0 {name=l64 sig_type=std_logic lab=GN_RAMP}
C {lab_pin.sym} 420 610 0 0 {name=l65 sig_type=std_logic lab=VSS}
C {capa.sym} 550 580 0 0 {name=CW6 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 550 550 0 0 {name=l66 sig_type=std_logic lab=GN_RAMP_N}
C {lab_pin.sym} 550 610 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {capa.sym} 680 580 0 0 {name=CW7 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 680 550 0 0 {name=l68 sig_type=std_logic lab=PON_N}
C {lab_pin.sym} 680 610 0 0 {name=l69 sig_type=std_logic lab=VSS}
C {capa.sym} 810 580 0 0 {name=CW8 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 810 550 0 0 {name=l70 sig_type=std_logic lab=PD1}
C {lab_pin.sym} 810 610 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {capa.sym} 940 580 0 0 {name=CW9 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 940 550 0 0 {name=l72 sig_type=std_logic lab=DELAY_DRIVE}
C {lab_pin.sym} 940 610 0 0 {name=l73 sig_type=std_logic lab=VSS}
C {capa.sym} 1070 580 0 0 {name=CW10 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1070 550 0 0 {name=l74 sig_type=std_logic lab=DELAY_RAMP}
C {lab_pin.sym} 1070 610 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {capa.sym} 1200 580 0 0 {name=CW11 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1200 550 0 0 {name=l76 sig_type=std_logic lab=OPEN_N}
C {lab_pin.sym} 1200 610 0 0 {name=l77 sig_type=std_logic lab=VSS}
C {capa.sym} 1330 580 0 0 {name=CW12 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1330 550 0 0 {name=l78 sig_type=std_logic lab=WIDTH_DRIVE}
C {lab_pin.sym} 1330 610 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {capa.sym} 1460 580 0 0 {name=CW13 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1460 550 0 0 {name=l80 sig_type=std_logic lab=WIDTH_RAMP}
C {lab_pin.sym} 1460 610 0 0 {name=l81 sig_type=std_logic lab=VSS}
C {capa.sym} 1590 580 0 0 {name=CW14 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1590 550 0 0 {name=l82 sig_type=std_logic lab=CLOSE_N}
C {lab_pin.sym} 1590 610 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {capa.sym} 1720 580 0 0 {name=CW15 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1720 550 0 0 {name=l84 sig_type=std_logic lab=CLOSE}
C {lab_pin.sym} 1720 610 0 0 {name=l85 sig_type=std_logic lab=VSS}
C {capa.sym} 1850 580 0 0 {name=CW16 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1850 550 0 0 {name=l86 sig_type=std_logic lab=SP1}
C {lab_pin.sym} 1850 610 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {capa.sym} 1980 580 0 0 {name=CW17 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1980 550 0 0 {name=l88 sig_type=std_logic lab=STROBE_RAW}
C {lab_pin.sym} 1980 610 0 0 {name=l89 sig_type=std_logic lab=VSS}
C {capa.sym} 2110 580 0 0 {name=CW18 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2110 550 0 0 {name=l90 sig_type=std_logic lab=STROBE_N}
C {lab_pin.sym} 2110 610 0 0 {name=l91 sig_type=std_logic lab=VSS}
C {capa.sym} 2240 580 0 0 {name=CW19 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2240 550 0 0 {name=l92 sig_type=std_logic lab=NDRV}
C {lab_pin.sym} 2240 610 0 0 {name=l93 sig_type=std_logic lab=VSS}
C {capa.sym} 2370 580 0 0 {name=CW20 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2370 550 0 0 {name=l94 sig_type=std_logic lab=PDRV}
C {lab_pin.sym} 2370 610 0 0 {name=l95 sig_type=std_logic lab=VSS}
C {capa.sym} 2500 580 0 0 {name=CW21 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2500 550 0 0 {name=l96 sig_type=std_logic lab=STROBE}
C {lab_pin.sym} 2500 610 0 0 {name=l97 sig_type=std_logic lab=VSS}
N -120 -100 4300 -100 {lab=}
N -120 400 4300 400 {lab=}
N 20 -40 20 -70 {lab=VDDC}
N 20 200 20 230 {lab=VSS}
N 20 -70 20 -100 {lab=VDDC}
N 20 230 20 400 {lab=VSS}
N -20 -40 -40 -40 {lab=}
N -40 -40 -40 80 {lab=}
N -40 80 -40 170 {lab=}
N -40 170 -40 200 {lab=}
N -40 200 -20 200 {lab=}
N 20 -10 20 80 {lab=}
N 20 80 20 170 {lab=}
N -80 80 -40 80 {lab=}
N 20 80 60 80 {lab=}
N 220 -40 220 -70 {lab=VDDC}
N 220 200 220 230 {lab=VSS}
N 220 -70 220 -100 {lab=VDDC}
N 220 230 220 400 {lab=VSS}
N 180 -40 160 -40 {lab=}
N 160 -40 160 80 {lab=}
N 160 80 160 170 {lab=}
N 160 170 160 200 {lab=}
N 160 200 180 200 {lab=}
N 220 -10 220 80 {lab=}
N 220 80 220 170 {lab=}
N 120 80 160 80 {lab=}
N 220 80 260 80 {lab=}
N 480 -40 480 -70 {lab=VDDC}
N 480 200 480 230 {lab=VSS}
N 480 -70 480 -100 {lab=VDDC}
N 480 230 480 400 {lab=VSS}
N 440 -40 420 -40 {lab=}
N 420 -40 420 80 {lab=}
N 420 80 420 170 {lab=}
N 420 170 420 200 {lab=}
N 420 200 440 200 {lab=}
N 480 -10 480 80 {lab=}
N 480 80 480 170 {lab=}
N 400 80 420 80 {lab=}
N 480 80 520 80 {lab=}
N 660 -40 660 -70 {lab=VDDC}
N 660 -70 660 -100 {lab=VDDC}
N 660 60 690 60 {lab=}
N 660 -10 660 30 {lab=}
N 660 -10 610 -10 {lab=}
N 660 200 660 230 {lab=VSS}
N 660 230 660 400 {lab=VSS}
N 760 200 760 230 {lab=VSS}
N 760 230 760 400 {lab=VSS}
N 660 90 660 130 {lab=}
N 660 130 660 170 {lab=}
N 660 130 760 130 {lab=}
N 760 130 760 170 {lab=}
N 760 130 820 130 {lab=}
N 960 140 960 170 {lab=}
N 960 170 960 200 {lab=}
N 960 260 960 400 {lab=VSS}
N 960 80 960 40 {lab=}
N 1240 -40 1240 -70 {lab=VDDC}
N 1240 200 1240 230 {lab=VSS}
N 1240 -70 1240 -100 {lab=VDDC}
N 1240 230 1240 400 {lab=VSS}
N 1200 -40 1180 -40 {lab=}
N 1180 -40 1180 80 {lab=}
N 1180 80 1180 170 {lab=}
N 1180 170 1180 200 {lab=}
N 1180 200 1200 200 {lab=}
N 1240 -10 1240 80 {lab=}
N 1240 80 1240 170 {lab=}
N 960 170 1180 170 {lab=}
N 1240 80 1280 80 {lab=}
N 1480 -40 1480 -70 {lab=VDDC}
N 1480 200 1480 230 {lab=VSS}
N 1480 -70 1480 -100 {lab=VDDC}
N 1480 230 1480 400 {lab=VSS}
N 1440 -40 1420 -40 {lab=}
N 1420 -40 1420 80 {lab=}
N 1420 80 1420 170 {lab=}
N 1420 170 1420 200 {lab=}
N 1420 200 1440 200 {lab=}
N 1480 -10 1480 80 {lab=}
N 1480 80 1480 170 {lab=}
N 1400 80 1420 80 {lab=}
N 1480 80 1520 80 {lab=}
N 1660 -40 1660 -70 {lab=VDDC}
N 1660 -70 1660 -100 {lab=VDDC}
N 1660 60 1690 60 {lab=}
N 1660 -10 1660 30 {lab=}
N 1660 -10 1610 -10 {lab=}
N 1660 200 1660 230 {lab=VSS}
N 1660 230 1660 400 {lab=VSS}
N 1760 200 1760 230 {lab=VSS}
N 1760 230 1760 400 {lab=VSS}
N 1660 90 1660 130 {lab=}
N 1660 130 1660 170 {lab=}
N 1660 130 1760 130 {lab=}
N 1760 130 1760 170 {lab=}
N 1760 130 1820 130 {lab=}
N 2020 -40 2020 -70 {lab=VDDC}
N 2020 200 2020 230 {lab=VSS}
N 2020 -70 2020 -100 {lab=VDDC}
N 2020 230 2020 400 {lab=VSS}
N 1980 -40 1960 -40 {lab=}
N 1960 -40 1960 80 {lab=}
N 1960 80 1960 170 {lab=}
N 1960 170 1960 200 {lab=}
N 1960 200 1980 200 {lab=}
N 2020 -10 2020 80 {lab=}
N 2020 80 2020 170 {lab=}
N 1940 80 1960 80 {lab=}
N 2120 140 2120 170 {lab=}
N 2120 170 2120 200 {lab=}
N 2120 260 2120 400 {lab=VSS}
N 2020 80 2120 80 {lab=}
N 2400 -40 2400 -70 {lab=VDDC}
N 2400 200 2400 230 {lab=VSS}
N 2400 -70 2400 -100 {lab=VDDC}
N 2400 230 2400 400 {lab=VSS}
N 2360 -40 2340 -40 {lab=}
N 2340 -40 2340 80 {lab=}
N 2340 80 2340 170 {lab=}
N 2340 170 2340 200 {lab=}
N 2340 200 2360 200 {lab=}
N 2400 -10 2400 80 {lab=}
N 2400 80 2400 170 {lab=}
N 2120 170 2340 170 {lab=}
N 2400 80 2440 80 {lab=}
N 2620 -40 2620 -70 {lab=VDDC}
N 2620 200 2620 230 {lab=VSS}
N 2620 -70 2620 -100 {lab=VDDC}
N 2620 230 2620 400 {lab=VSS}
N 2580 -40 2560 -40 {lab=}
N 2560 -40 2560 80 {lab=}
N 2560 80 2560 170 {lab=}
N 2560 170 2560 200 {lab=}
N 2560 200 2580 200 {lab=}
N 2620 -10 2620 80 {lab=}
N 2620 80 2620 170 {lab=}
N 2540 80 2560 80 {lab=}
N 2720 140 2720 170 {lab=}
N 2720 170 2720 200 {lab=}
N 2720 260 2720 400 {lab=VSS}
N 2620 80 2720 80 {lab=}
N 3000 -40 3000 -70 {lab=VDDC}
N 3000 200 3000 230 {lab=VSS}
N 3000 -70 3000 -100 {lab=VDDC}
N 3000 230 3000 400 {lab=VSS}
N 2960 -40 2940 -40 {lab=}
N 2940 -40 2940 80 {lab=}
N 2940 80 2940 170 {lab=}
N 2940 170 2940 200 {lab=}
N 2940 200 2960 200 {lab=}
N 3000 -10 3000 80 {lab=}
N 3000 80 3000 170 {lab=}
N 2720 170 2940 170 {lab=}
N 3140 -40 3140 -70 {lab=VDDC}
N 3140 200 3140 230 {lab=VSS}
N 3140 -70 3140 -100 {lab=VDDC}
N 3140 230 3140 400 {lab=VSS}
N 3100 -40 3080 -40 {lab=}
N 3080 -40 3080 80 {lab=}
N 3080 80 3080 170 {lab=}
N 3080 170 3080 200 {lab=}
N 3080 200 3100 200 {lab=}
N 3140 -10 3140 80 {lab=}
N 3140 80 3140 170 {lab=}
N 3000 80 3080 80 {lab=}
N 3140 80 3180 80 {lab=}
N 3320 -40 3320 -70 {lab=VDDC}
N 3320 -70 3320 -100 {lab=VDDC}
N 3320 60 3350 60 {lab=}
N 3320 -10 3320 30 {lab=}
N 3320 -10 3270 -10 {lab=}
N 3320 200 3320 230 {lab=VSS}
N 3320 230 3320 400 {lab=VSS}
N 3420 200 3420 230 {lab=VSS}
N 3420 230 3420 400 {lab=VSS}
N 3320 90 3320 130 {lab=}
N 3320 130 3320 170 {lab=}
N 3320 130 3420 130 {lab=}
N 3420 130 3420 170 {lab=}
N 3420 130 3480 130 {lab=}
N 3640 -40 3640 -70 {lab=VDDC}
N 3640 200 3640 230 {lab=VSS}
N 3640 -70 3640 -100 {lab=VDDC}
N 3640 230 3640 400 {lab=VSS}
N 3600 -40 3580 -40 {lab=}
N 3580 -40 3580 80 {lab=}
N 3580 80 3580 170 {lab=}
N 3580 170 3580 200 {lab=}
N 3580 200 3600 200 {lab=}
N 3640 -10 3640 80 {lab=}
N 3640 80 3640 170 {lab=}
N 3480 130 3540 130 {lab=}
N 3540 130 3540 80 {lab=}
N 3540 80 3580 80 {lab=}
N 3780 -40 3780 -70 {lab=VDDC}
N 3780 200 3780 230 {lab=VSS}
N 3780 -70 3780 -100 {lab=VDDC}
N 3780 230 3780 400 {lab=VSS}
N 3740 -40 3720 -40 {lab=}
N 3720 -40 3720 80 {lab=}
N 3720 80 3720 170 {lab=}
N 3720 170 3720 200 {lab=}
N 3720 200 3740 200 {lab=}
N 3780 -10 3780 80 {lab=}
N 3780 80 3780 170 {lab=}
N 3640 80 3720 80 {lab=}
N 3780 80 3840 80 {lab=}
