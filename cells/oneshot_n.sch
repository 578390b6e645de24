v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
oneshot_n.sch   nFET on-time one-shot
----------------------------------------------------------------} -600 -400 0 0 0.35 0.35 {}
T {Charge source, ramp and trim} -60 -240 0 0 0.3 0.3 {}
T {base, 7 of the 10 fingers that give 0.55 uA at trim 4} -60 -200 0 0 0.18 0.18 {}
T {switch, minimum L} -200 40 0 0 0.18 0.18 {}
T {empties the ramp} -200 240 0 0 0.18 0.18 {}
T {1.5 pF, tauN 1.35 us at trim 4} 60 290 0 0 0.18 0.18 {}
T {trim units of 1, 2 and 4 fingers, each 10% of the trim-4 current, on while its bit is low} 230 150 0 0 0.18 0.18 {}
T {source switches, 1 um, under 1 mV of drop} 230 170 0 0 0.18 0.18 {}
T {Trip} 560 -240 0 0 0.3 0.3 {}
T {fills the ramp once the trip starts} 460 -200 0 0 0.18 0.18 {}
T {L 0.5 um, a clean slow trip} 660 290 0 0 0.18 0.18 {}
T {Clock buffer} 900 -240 0 0 0.3 0.3 {}
T {minimum logic} 940 260 0 0 0.18 0.18 {}
T {Enable: EN, RDY and RST_N} 1260 -240 0 0 0.3 0.3 {}
T {minimum logic} 1280 320 0 0 0.18 0.18 {}
T {Ramp held empty while CLK or GO is low} 1800 -240 0 0 0.3 0.3 {}
T {minimum logic} 1820 320 0 0 0.18 0.18 {}
T {Pulse from CLK to the trip} 2100 -240 0 0 0.3 0.3 {}
T {minimum logic} 2120 320 0 0 0.18 0.18 {}
T {drives the dead-time gate and START, 20 fF} 2380 290 0 0 0.18 0.18 {}
T {Estimated wire loads} -60 480 0 0 0.3 0.3 {}
C {ipin.sym} -600 -260 0 0 {name=p1 lab=CLK}
C {ipin.sym} -600 -220 0 0 {name=p2 lab=EN}
C {ipin.sym} -600 -180 0 0 {name=p3 lab=RST_N}
C {ipin.sym} -600 -140 0 0 {name=p4 lab=TRIM0}
C {ipin.sym} -600 -100 0 0 {name=p5 lab=TRIM1}
C {ipin.sym} -600 -60 0 0 {name=p6 lab=TRIM2}
C {ipin.sym} -600 -20 0 0 {name=p7 lab=PB}
C {ipin.sym} -600 20 0 0 {name=p8 lab=RDY}
C {opin.sym} -600 60 0 0 {name=p9 lab=NON}
C {iopin.sym} -600 100 0 0 {name=p10 lab=VDDC}
C {iopin.sym} -600 140 0 0 {name=p11 lab=VSS}
C {lab_pin.sym} -100 -100 0 0 {name=l1 sig_type=std_logic lab=VDDC}
C {lab_pin.sym} -100 400 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -40 0 0 {name=MPC l=4u w=4.34u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -40 0 0 {name=l3 sig_type=std_logic lab=PB}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 60 0 0 {name=MPS l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 60 0 0 {name=l4 sig_type=std_logic lab=RSTT}
C {lab_pin.sym} 50 60 0 1 {name=l5 sig_type=std_logic lab=VDDC}
C {lab_wire.sym} -30 -10 0 0 {name=l6 sig_type=std_logic lab=CHG}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=MNR l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 220 0 0 {name=l7 sig_type=std_logic lab=RSTT}
C {sg13g2_pr/cap_cmim.sym} 120 200 0 0 {name=CT model=cap_cmim w=31.8u l=31.8u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -40 0 0 {name=MPFB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -40 0 0 {name=l14 sig_type=std_logic lab=TRIPB}
C {lab_wire.sym} 580 130 0 0 {name=l15 sig_type=std_logic lab=T}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -40 0 0 {name=MPTRIP l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 200 0 0 {name=MNTRIP l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 80 0 1 {name=l16 sig_type=std_logic lab=TRIPB}
C {lab_wire.sym} 740 80 0 0 {name=l17 sig_type=std_logic lab=TRIPB}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 -40 0 0 {name=MPCK1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 200 0 0 {name=MNCK1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -40 0 0 {name=MPCK2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 200 0 0 {name=MNCK2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 80 0 0 {name=l18 sig_type=std_logic lab=CLK}
C {lab_wire.sym} 1000 80 0 0 {name=l19 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 1180 80 0 1 {name=l20 sig_type=std_logic lab=CLKI}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -40 0 0 {name=MPGO_0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -40 0 0 {name=l21 sig_type=std_logic lab=EN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -40 0 0 {name=MPGO_1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 -40 0 0 {name=l22 sig_type=std_logic lab=RDY}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -40 0 0 {name=MPGO_2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 -40 0 0 {name=l23 sig_type=std_logic lab=RST_N}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 120 0 0 {name=MNGO_0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 120 0 0 {name=l24 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1550 120 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1470 150 0 0 {name=l26 sig_type=std_logic lab=GO_s1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 180 0 0 {name=MNGO_1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 180 0 0 {name=l27 sig_type=std_logic lab=RDY}
C {lab_pin.sym} 1550 180 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1470 210 0 0 {name=l29 sig_type=std_logic lab=GO_s2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 240 0 0 {name=MNGO_2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 240 0 0 {name=l30 sig_type=std_logic lab=RST_N}
C {lab_pin.sym} 1550 240 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 -40 0 0 {name=MPGO l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 200 0 0 {name=MNGO l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 1560 80 0 0 {name=l32 sig_type=std_logic lab=GOB}
C {lab_pin.sym} 1720 80 0 1 {name=l33 sig_type=std_logic lab=GO}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 -40 0 0 {name=MPRS_0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -40 0 0 {name=l34 sig_type=std_logic lab=CLKI}
C {sg13g2_pr/sg13_lv_pmos.sym} 1940 -40 0 0 {name=MPRS_1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -40 0 0 {name=l35 sig_type=std_logic lab=GO}
C {sg13g2_pr/sg13_lv_nmos.sym} 1940 120 0 0 {name=MNRS_0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 120 0 0 {name=l36 sig_type=std_logic lab=CLKI}
C {lab_pin.sym} 1990 120 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1910 150 0 0 {name=l38 sig_type=std_logic lab=RS_s1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1940 180 0 0 {name=MNRS_1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 180 0 0 {name=l39 sig_type=std_logic lab=GO}
C {lab_pin.sym} 1990 180 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2000 50 0 1 {name=l41 sig_type=std_logic lab=RSTT}
C {sg13g2_pr/sg13_lv_pmos.sym} 2140 -40 0 0 {name=MPFIRE_0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -40 0 0 {name=l42 sig_type=std_logic lab=CLKI}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 -40 0 0 {name=MPFIRE_1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -40 0 0 {name=l43 sig_type=std_logic lab=GO}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 -40 0 0 {name=MPFIRE_2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -40 0 0 {name=l44 sig_type=std_logic lab=TRIPB}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 120 0 0 {name=MNFIRE_0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 120 0 0 {name=l45 sig_type=std_logic lab=CLKI}
C {lab_pin.sym} 2390 120 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 2310 150 0 0 {name=l47 sig_type=std_logic lab=FIRE_s1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 180 0 0 {name=MNFIRE_1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 180 0 0 {name=l48 sig_type=std_logic lab=GO}
C {lab_pin.sym} 2390 180 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 2310 210 0 0 {name=l50 sig_type=std_logic lab=FIRE_s2}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 240 0 0 {name=MNFIRE_2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 240 0 0 {name=l51 sig_type=std_logic lab=TRIPB}
C {lab_pin.sym} 2390 240 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2460 -40 0 0 {name=MPOUT l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2460 200 0 0 {name=MNOUT l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 2420 80 0 0 {name=l53 sig_type=std_logic lab=NONB}
C {lab_pin.sym} 2560 80 0 1 {name=l54 sig_type=std_logic lab=NON}
C {capa.sym} -60 580 0 0 {name=CW0 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -60 550 0 0 {name=l55 sig_type=std_logic lab=CHG}
C {lab_pin.sym} -60 610 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {capa.sym} 50 580 0 0 {name=CW1 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 50 550 0 0 {name=l57 sig_type=std_logic lab=TRIPB}
C {lab_pin.sym} 50 610 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {capa.sym} 160 580 0 0 {name=CW2 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 160 550 0 0 {name=l59 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 160 610 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {capa.sym} 270 580 0 0 {name=CW3 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 270 550 0 0 {name=l61 sig_type=std_logic lab=CLKI}
C {lab_pin.sym} 270 610 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {capa.sym} 380 580 0 0 {name=CW4 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 380 550 0 0 {name=l63 sig_type=std_logic lab=RSTT}
C {lab_pin.sym} 380 610 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {capa.sym} 490 580 0 0 {name=CW5 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 490 550 0 0 {name=l65 sig_type=std_logic lab=GOB}
C {lab_pin.sym} 490 610 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {capa.sym} 600 580 0 0 {name=CW6 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 600 550 0 0 {name=l67 sig_type=std_logic lab=GO}
C {lab_pin.sym} 600 610 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {capa.sym} 710 580 0 0 {name=CW7 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 710 550 0 0 {name=l69 sig_type=std_logic lab=NONB}
C {lab_pin.sym} 710 610 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {capa.sym} 820 580 0 0 {name=CW8 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 820 550 0 0 {name=l71 sig_type=std_logic lab=ST0}
C {lab_pin.sym} 820 610 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {capa.sym} 930 580 0 0 {name=CW9 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 930 550 0 0 {name=l73 sig_type=std_logic lab=ST1}
C {lab_pin.sym} 930 610 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {capa.sym} 1040 580 0 0 {name=CW10 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1040 550 0 0 {name=l75 sig_type=std_logic lab=ST2}
C {lab_pin.sym} 1040 610 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {capa.sym} 1150 580 0 0 {name=CWT m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1150 550 0 0 {name=l77 sig_type=std_logic lab=T}
C {lab_pin.sym} 1150 610 0 0 {name=l78 sig_type=std_logic lab=VSS}
C {capa.sym} 1260 580 0 0 {name=CWN m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1260 550 0 0 {name=l79 sig_type=std_logic lab=NON}
C {lab_pin.sym} 1260 610 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -40 0 0 {name=MPW0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -40 0 0 {name=lt0a sig_type=std_logic lab=TRIM0}
C {lab_wire.sym} 260 10 0 0 {name=lt0b sig_type=std_logic lab=ST0}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 60 0 0 {name=MPT0 l=4u w=0.62u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 60 0 0 {name=lt0c sig_type=std_logic lab=PB}
C {lab_pin.sym} 290 60 0 1 {name=lt0d sig_type=std_logic lab=VDDC}
C {lab_pin.sym} 260 90 0 1 {name=lt0e sig_type=std_logic lab=CHG}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -40 0 0 {name=MPW1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -40 0 0 {name=lt1a sig_type=std_logic lab=TRIM1}
C {lab_wire.sym} 380 10 0 0 {name=lt1b sig_type=std_logic lab=ST1}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 60 0 0 {name=MPT1 l=4u w=1.24u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 60 0 0 {name=lt1c sig_type=std_logic lab=PB}
C {lab_pin.sym} 410 60 0 1 {name=lt1d sig_type=std_logic lab=VDDC}
C {lab_pin.sym} 380 90 0 1 {name=lt1e sig_type=std_logic lab=CHG}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -40 0 0 {name=MPW2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 -40 0 0 {name=lt2a sig_type=std_logic lab=TRIM2}
C {lab_wire.sym} 500 10 0 0 {name=lt2b sig_type=std_logic lab=ST2}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 60 0 0 {name=MPT2 l=4u w=2.48u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 60 0 0 {name=lt2c sig_type=std_logic lab=PB}
C {lab_pin.sym} 530 60 0 1 {name=lt2d sig_type=std_logic lab=VDDC}
C {lab_pin.sym} 500 90 0 1 {name=lt2e sig_type=std_logic lab=CHG}
N -100 -100 3000 -100 {lab=VDDC}
N -100 400 3000 400 {lab=VSS}
N 20 -40 20 -70 {lab=VDDC}
N 20 -70 20 -100 {lab=VDDC}
N 20 60 50 60 {lab=VDDC}
N 20 -10 20 30 {lab=CHG}
N 20 -10 -30 -10 {lab=CHG}
N 20 220 20 250 {lab=VSS}
N 20 250 20 400 {lab=VSS}
N 20 90 20 130 {lab=T}
N 20 130 20 190 {lab=T}
N 20 130 120 130 {lab=T}
N 120 130 120 170 {lab=T}
N 120 230 120 400 {lab=VSS}
N 120 130 240 130 {lab=T}
N 240 130 360 130 {lab=T}
N 360 130 480 130 {lab=T}
N 580 -40 580 -70 {lab=VDDC}
N 580 -70 580 -100 {lab=VDDC}
N 480 130 580 130 {lab=T}
N 580 -10 580 130 {lab=T}
N 740 -40 740 -70 {lab=VDDC}
N 740 200 740 230 {lab=VSS}
N 740 -70 740 -100 {lab=VDDC}
N 740 230 740 400 {lab=VSS}
N 580 130 680 130 {lab=T}
N 700 -40 680 -40 {lab=T}
N 680 -40 680 130 {lab=T}
N 680 130 680 200 {lab=T}
N 680 200 700 200 {lab=T}
N 740 -10 740 80 {lab=TRIPB}
N 740 80 740 170 {lab=TRIPB}
N 740 80 820 80 {lab=TRIPB}
N 1000 -40 1000 -70 {lab=VDDC}
N 1000 200 1000 230 {lab=VSS}
N 1000 -70 1000 -100 {lab=VDDC}
N 1000 230 1000 400 {lab=VSS}
N 960 -40 940 -40 {lab=}
N 940 -40 940 80 {lab=}
N 940 80 940 200 {lab=}
N 940 200 960 200 {lab=}
N 1000 -10 1000 80 {lab=}
N 1000 80 1000 170 {lab=}
N 1120 -40 1120 -70 {lab=VDDC}
N 1120 200 1120 230 {lab=VSS}
N 1120 -70 1120 -100 {lab=VDDC}
N 1120 230 1120 400 {lab=VSS}
N 1080 -40 1060 -40 {lab=}
N 1060 -40 1060 80 {lab=}
N 1060 80 1060 200 {lab=}
N 1060 200 1080 200 {lab=}
N 1120 -10 1120 80 {lab=}
N 1120 80 1120 170 {lab=}
N 900 80 940 80 {lab=CLK}
N 1000 80 1060 80 {lab=CLKB}
N 1120 80 1180 80 {lab=CLKI}
N 1320 -40 1320 -70 {lab=VDDC}
N 1320 -70 1320 -100 {lab=VDDC}
N 1320 -10 1320 20 {lab=}
N 1420 -40 1420 -70 {lab=VDDC}
N 1420 -70 1420 -100 {lab=VDDC}
N 1420 -10 1420 20 {lab=}
N 1320 20 1420 20 {lab=}
N 1520 -40 1520 -70 {lab=VDDC}
N 1520 -70 1520 -100 {lab=VDDC}
N 1520 -10 1520 20 {lab=}
N 1420 20 1520 20 {lab=}
N 1520 120 1550 120 {lab=VSS}
N 1520 20 1520 50 {lab=}
N 1520 50 1520 90 {lab=}
N 1520 150 1470 150 {lab=}
N 1520 180 1550 180 {lab=VSS}
N 1520 210 1470 210 {lab=}
N 1520 240 1550 240 {lab=VSS}
N 1520 270 1520 400 {lab=VSS}
N 1660 -40 1660 -70 {lab=VDDC}
N 1660 200 1660 230 {lab=VSS}
N 1660 -70 1660 -100 {lab=VDDC}
N 1660 230 1660 400 {lab=VSS}
N 1620 -40 1600 -40 {lab=}
N 1600 -40 1600 80 {lab=}
N 1600 80 1600 200 {lab=}
N 1600 200 1620 200 {lab=}
N 1660 -10 1660 80 {lab=}
N 1660 80 1660 170 {lab=}
N 1520 50 1560 50 {lab=GOB}
N 1560 50 1560 80 {lab=GOB}
N 1560 80 1600 80 {lab=GOB}
N 1660 80 1720 80 {lab=GO}
N 1860 -40 1860 -70 {lab=VDDC}
N 1860 -70 1860 -100 {lab=VDDC}
N 1860 -10 1860 20 {lab=}
N 1960 -40 1960 -70 {lab=VDDC}
N 1960 -70 1960 -100 {lab=VDDC}
N 1960 -10 1960 20 {lab=}
N 1860 20 1960 20 {lab=}
N 1960 120 1990 120 {lab=VSS}
N 1960 20 1960 50 {lab=}
N 1960 50 1960 90 {lab=}
N 1960 150 1910 150 {lab=}
N 1960 180 1990 180 {lab=VSS}
N 1960 210 1960 400 {lab=VSS}
N 1960 50 2000 50 {lab=RSTT}
N 2160 -40 2160 -70 {lab=VDDC}
N 2160 -70 2160 -100 {lab=VDDC}
N 2160 -10 2160 20 {lab=}
N 2260 -40 2260 -70 {lab=VDDC}
N 2260 -70 2260 -100 {lab=VDDC}
N 2260 -10 2260 20 {lab=}
N 2160 20 2260 20 {lab=}
N 2360 -40 2360 -70 {lab=VDDC}
N 2360 -70 2360 -100 {lab=VDDC}
N 2360 -10 2360 20 {lab=}
N 2260 20 2360 20 {lab=}
N 2360 120 2390 120 {lab=VSS}
N 2360 20 2360 50 {lab=}
N 2360 50 2360 90 {lab=}
N 2360 150 2310 150 {lab=}
N 2360 180 2390 180 {lab=VSS}
N 2360 210 2310 210 {lab=}
N 2360 240 2390 240 {lab=VSS}
N 2360 270 2360 400 {lab=VSS}
N 2360 50 2420 50 {lab=NONB}
N 2420 50 2420 80 {lab=NONB}
N 2480 -40 2480 -70 {lab=VDDC}
N 2480 200 2480 230 {lab=VSS}
N 2480 -70 2480 -100 {lab=VDDC}
N 2480 230 2480 400 {lab=VSS}
N 2440 -40 2420 -40 {lab=NONB}
N 2420 -40 2420 80 {lab=NONB}
N 2420 80 2420 200 {lab=NONB}
N 2420 200 2440 200 {lab=NONB}
N 2480 -10 2480 80 {lab=NON}
N 2480 80 2480 170 {lab=NON}
N 2480 80 2560 80 {lab=NON}
N 260 -40 260 -70 {lab=VDDC}
N 260 -70 260 -100 {lab=VDDC}
N 260 -10 260 30 {lab=ST0}
N 260 60 290 60 {lab=VDDC}
N 380 -40 380 -70 {lab=VDDC}
N 380 -70 380 -100 {lab=VDDC}
N 380 -10 380 30 {lab=ST1}
N 380 60 410 60 {lab=VDDC}
N 500 -40 500 -70 {lab=VDDC}
N 500 -70 500 -100 {lab=VDDC}
N 500 -10 500 30 {lab=ST2}
N 500 60 530 60 {lab=VDDC}
