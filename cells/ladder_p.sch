v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
ladder_p.sch   pFET on-time ladder
----------------------------------------------------------------} -560 -340 0 0 0.35 0.35 {}
T {Charge source and ramp} -160 -140 0 0 0.3 0.3 {}
T {1 pF on the gate line, against the START kick} 215 215 0 0 0.18 0.18 {}
T {base, 7 of the 10 fingers, as in the one-shot} 395 52 0 0 0.18 0.18 {}
T {empties the ramp} 615 212 0 0 0.18 0.18 {}
T {ramp full until RDY, minimum} 855 52 0 0 0.18 0.18 {}
T {Trip} 1000 -140 0 0 0.3 0.3 {}
T {trip of the one-shot} 1135 52 0 0 0.18 0.18 {}
T {trip of the one-shot} 1135 212 0 0 0.18 0.18 {}
T {START and output} 1360 -140 0 0 0.3 0.3 {}
T {minimum logic} 1495 52 0 0 0.18 0.18 {}
T {minimum logic} 1495 212 0 0 0.18 0.18 {}
T {second stage} 1735 52 0 0 0.18 0.18 {}
T {second stage} 1735 212 0 0 0.18 0.18 {}
T {minimum logic} 2055 52 0 0 0.18 0.18 {}
T {minimum logic} 2295 52 0 0 0.18 0.18 {}
T {minimum logic} 2535 52 0 0 0.18 0.18 {}
T {minimum logic} 2535 212 0 0 0.18 0.18 {}
T {minimum logic} 2535 312 0 0 0.18 0.18 {}
T {minimum logic} 2535 412 0 0 0.18 0.18 {}
T {drives 10 fF} 2715 52 0 0 0.18 0.18 {}
T {drives 10 fF} 2715 212 0 0 0.18 0.18 {}
T {Top-code decode, HI from code 29} 2960 -140 0 0 0.3 0.3 {}
T {minimum logic} 3075 52 0 0 0.18 0.18 {}
T {minimum logic} 3315 52 0 0 0.18 0.18 {}
T {minimum logic} 3555 52 0 0 0.18 0.18 {}
T {minimum logic} 3795 52 0 0 0.18 0.18 {}
T {minimum logic} 3795 172 0 0 0.18 0.18 {}
T {minimum logic} 3795 292 0 0 0.18 0.18 {}
T {minimum logic} 3795 392 0 0 0.18 0.18 {}
T {minimum logic} 3795 492 0 0 0.18 0.18 {}
T {minimum logic} 3795 652 0 0 0.18 0.18 {}
T {minimum logic} 4035 652 0 0 0.18 0.18 {}
T {minimum logic} 4055 172 0 0 0.18 0.18 {}
T {minimum logic} 4055 292 0 0 0.18 0.18 {}
T {Code capacitors} -160 360 0 0 0.3 0.3 {}
T {Each fine unit is a cap_cmim of 1.46u square, one fine step.} -160 400 0 0 0.18 0.18 {}
T {Switch fingers and plate loads scale with the bank, so an off bank is a gain error, not a step error.} -160 420 0 0 0.18 0.18 {}
T {bank 0, 1 unit} 630 430 0 0 0.18 0.18 {}
T {2 fingers, in step with the bank} 580 638 0 0 0.18 0.18 {}
T {bank 1, 2 units} 790 430 0 0 0.18 0.18 {}
T {4 fingers, in step with the bank} 900 638 0 0 0.18 0.18 {}
T {bank 2, 4 units} 1110 430 0 0 0.18 0.18 {}
T {8 fingers, in step with the bank} 1540 638 0 0 0.18 0.18 {}
T {bank 3, 8 units} 630 730 0 0 0.18 0.18 {}
T {16 fingers, in step with the bank} 1700 938 0 0 0.18 0.18 {}
T {bank 4, 16 units} 630 1030 0 0 0.18 0.18 {}
T {32 fingers, in step with the bank} 1700 1538 0 0 0.18 0.18 {}
T {one coarse step, codes 29 and 31} 1935 1735 0 0 0.18 0.18 {}
T {minimum, HI beside the plate} 2135 1782 0 0 0.18 0.18 {}
T {minimum} 2135 1882 0 0 0.18 0.18 {}
T {two coarse steps, codes 30 and 31} 2255 1735 0 0 0.18 0.18 {}
T {minimum, HI beside the plate} 2455 1782 0 0 0.18 0.18 {}
T {minimum} 2455 1882 0 0 0.18 0.18 {}
T {Loads marked CW are estimated wire loads.} -160 3800 0 0 0.18 0.18 {}
T {Coarse low codes 0 to 4, steps of about 20 to 30% below the fine segment} -160 1560 0 0 0.3 0.3 {}
T {Code 0 is the ramp's own capacitance. Each jump plate is grounded once the code reaches its step.} -160 1600 0 0 0.18 0.18 {}
T {step to code 1, set by any bit} 495 1682 0 0 0.18 0.18 {}
T {minimum switches} 700 1960 0 0 0.18 0.18 {}
T {step to code 2, set by bits 1 to 4} 495 2082 0 0 0.18 0.18 {}
T {minimum switches} 700 2360 0 0 0.18 0.18 {}
T {step to code 3, set by bits 2 to 4 or by bits 0 and 1 together} 495 2482 0 0 0.18 0.18 {}
T {minimum switches} 700 2760 0 0 0.18 0.18 {}
T {step to code 4, set by bits 2 to 4} 495 2882 0 0 0.18 0.18 {}
T {minimum switches} 700 3160 0 0 0.18 0.18 {}
T {step to code 5, the first fine code, set by bits 3 and 4 or by bit 2 with bit 0 or 1} 495 3282 0 0 0.18 0.18 {}
T {minimum switches} 700 3560 0 0 0.18 0.18 {}
C {ipin.sym} -560 -20 0 0 {name=p1 lab=START}
C {ipin.sym} -560 20 0 0 {name=p2 lab=CODE0}
C {ipin.sym} -560 60 0 0 {name=p3 lab=CODE1}
C {ipin.sym} -560 100 0 0 {name=p4 lab=CODE2}
C {ipin.sym} -560 140 0 0 {name=p5 lab=CODE3}
C {ipin.sym} -560 180 0 0 {name=p6 lab=CODE4}
C {ipin.sym} -560 400 0 0 {name=p12 lab=TRIM0}
C {ipin.sym} -560 440 0 0 {name=p13 lab=TRIM1}
C {ipin.sym} -560 480 0 0 {name=p14 lab=TRIM2}
C {ipin.sym} -560 220 0 0 {name=p7 lab=PB}
C {ipin.sym} -560 260 0 0 {name=p8 lab=RDY}
C {opin.sym} -560 300 0 0 {name=p9 lab=PON}
C {iopin.sym} -560 340 0 0 {name=p10 lab=VDDC}
C {iopin.sym} -560 380 0 0 {name=p11 lab=VSS}
C {lab_pin.sym} -100 140 0 0 {name=l2 sig_type=std_logic lab=PB}
C {sg13g2_pr/cap_cmim.sym} 200 170 0 0 {name=CG model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 200 200 0 1 {name=l3 sig_type=std_logic lab=VDDC}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 60 0 0 {name=MPC l=4u w=4.34u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 30 0 1 {name=l4 sig_type=std_logic lab=VDDC}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 220 0 0 {name=MNR l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 250 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 220 0 0 {name=l6 sig_type=std_logic lab=STD}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 60 0 0 {name=MPU l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 30 0 1 {name=l7 sig_type=std_logic lab=VDDC}
C {lab_pin.sym} 760 60 0 0 {name=l8 sig_type=std_logic lab=RDY}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 60 0 0 {name=MPTRIP l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 30 0 1 {name=l9 sig_type=std_logic lab=VDDC}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 220 0 0 {name=MNTRIP l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 250 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1260 140 0 1 {name=l11 sig_type=std_logic lab=TRIPB}
C {capa.sym} 1200 200 0 0 {name=CW0 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1200 230 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1360 140 0 0 {name=l13 sig_type=std_logic lab=START}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 60 0 0 {name=MPST l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1440 30 0 1 {name=l14 sig_type=std_logic lab=VDDC}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 220 0 0 {name=MNST l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1440 250 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1540 140 0 1 {name=l16 sig_type=std_logic lab=STARTB}
C {capa.sym} 1600 200 0 0 {name=CW1 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1600 230 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 60 0 0 {name=MPSD l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 30 0 1 {name=l18 sig_type=std_logic lab=VDDC}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 220 0 0 {name=MNSD l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 250 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1860 140 0 1 {name=l20 sig_type=std_logic lab=STD}
C {capa.sym} 1780 200 0 0 {name=CW2 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1780 230 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 60 0 0 {name=MPG0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2000 30 0 1 {name=l22 sig_type=std_logic lab=VDDC}
C {lab_pin.sym} 1960 60 0 0 {name=l23 sig_type=std_logic lab=STARTB}
C {sg13g2_pr/sg13_lv_pmos.sym} 2220 60 0 0 {name=MPG1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2240 30 0 1 {name=l24 sig_type=std_logic lab=VDDC}
C {lab_pin.sym} 2200 60 0 0 {name=l25 sig_type=std_logic lab=TRIPB}
C {sg13g2_pr/sg13_lv_pmos.sym} 2460 60 0 0 {name=MPG2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2480 30 0 1 {name=l26 sig_type=std_logic lab=VDDC}
C {lab_pin.sym} 2440 60 0 0 {name=l27 sig_type=std_logic lab=RDY}
C {sg13g2_pr/sg13_lv_nmos.sym} 2460 220 0 0 {name=MNG0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2480 220 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2440 220 0 0 {name=l29 sig_type=std_logic lab=STARTB}
C {sg13g2_pr/sg13_lv_nmos.sym} 2460 320 0 0 {name=MNG1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2480 320 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2440 320 0 0 {name=l31 sig_type=std_logic lab=TRIPB}
C {sg13g2_pr/sg13_lv_nmos.sym} 2460 420 0 0 {name=MNG2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2480 450 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2440 420 0 0 {name=l33 sig_type=std_logic lab=RDY}
C {capa.sym} 2580 200 0 0 {name=CW3 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2580 230 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2640 60 0 0 {name=MPO l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2660 30 0 1 {name=l35 sig_type=std_logic lab=VDDC}
C {sg13g2_pr/sg13_lv_nmos.sym} 2640 220 0 0 {name=MNO l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2660 250 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2840 140 0 1 {name=l37 sig_type=std_logic lab=PON}
C {capa.sym} 2760 200 0 0 {name=CW4 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2760 230 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 60 0 0 {name=MPH4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 30 0 1 {name=l39 sig_type=std_logic lab=VDDC}
C {lab_pin.sym} 2980 60 0 0 {name=l40 sig_type=std_logic lab=CODE4}
C {sg13g2_pr/sg13_lv_pmos.sym} 3240 60 0 0 {name=MPH3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3260 30 0 1 {name=l41 sig_type=std_logic lab=VDDC}
C {lab_pin.sym} 3220 60 0 0 {name=l42 sig_type=std_logic lab=CODE3}
C {sg13g2_pr/sg13_lv_pmos.sym} 3480 60 0 0 {name=MPH2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3500 30 0 1 {name=l43 sig_type=std_logic lab=VDDC}
C {lab_pin.sym} 3460 60 0 0 {name=l44 sig_type=std_logic lab=CODE2}
C {sg13g2_pr/sg13_lv_pmos.sym} 3720 60 0 0 {name=MPH0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3740 30 0 1 {name=l45 sig_type=std_logic lab=VDDC}
C {lab_pin.sym} 3700 60 0 0 {name=l46 sig_type=std_logic lab=CODE0}
C {sg13g2_pr/sg13_lv_pmos.sym} 3720 180 0 0 {name=MPH1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3740 180 0 1 {name=l47 sig_type=std_logic lab=VDDC}
C {lab_pin.sym} 3700 180 0 0 {name=l48 sig_type=std_logic lab=CODE1}
C {capa.sym} 3880 300 0 0 {name=CW5 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3880 330 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3720 300 0 0 {name=MNH4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3740 300 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3700 300 0 0 {name=l51 sig_type=std_logic lab=CODE4}
C {sg13g2_pr/sg13_lv_nmos.sym} 3720 400 0 0 {name=MNH3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3740 400 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3700 400 0 0 {name=l53 sig_type=std_logic lab=CODE3}
C {sg13g2_pr/sg13_lv_nmos.sym} 3720 500 0 0 {name=MNH2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3740 500 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3700 500 0 0 {name=l55 sig_type=std_logic lab=CODE2}
C {sg13g2_pr/sg13_lv_nmos.sym} 3720 660 0 0 {name=MNH1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3740 690 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3700 660 0 0 {name=l57 sig_type=std_logic lab=CODE1}
C {sg13g2_pr/sg13_lv_nmos.sym} 3960 660 0 0 {name=MNH0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3980 690 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3940 660 0 0 {name=l59 sig_type=std_logic lab=CODE0}
C {sg13g2_pr/sg13_lv_pmos.sym} 3980 180 0 0 {name=MPHI l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4000 150 0 1 {name=l60 sig_type=std_logic lab=VDDC}
C {sg13g2_pr/sg13_lv_nmos.sym} 3980 300 0 0 {name=MNHI l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4000 330 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4180 240 0 1 {name=l62 sig_type=std_logic lab=HI}
C {capa.sym} 4100 300 0 0 {name=CW6 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 4100 330 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 640 490 0 0 {name=C0 model=cap_cmim w=1.46u l=1.46u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 590 0 0 {name=MNS0 l=0.13u w=0.3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 620 0 1 {name=l65 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 600 590 0 0 {name=l66 sig_type=std_logic lab=CODE0}
C {capa.sym} 700 570 0 0 {name=CW7 m=1 value=0.1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 700 600 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 800 490 0 0 {name=C1A model=cap_cmim w=1.46u l=1.46u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 960 490 0 0 {name=C1B model=cap_cmim w=1.46u l=1.46u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 590 0 0 {name=MNS1 l=0.13u w=0.6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 620 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 590 0 0 {name=l69 sig_type=std_logic lab=CODE1}
C {capa.sym} 1020 570 0 0 {name=CW8 m=1 value=0.2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1020 600 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1120 490 0 0 {name=C2A model=cap_cmim w=1.46u l=1.46u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1280 490 0 0 {name=C2B model=cap_cmim w=1.46u l=1.46u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1440 490 0 0 {name=C2C model=cap_cmim w=1.46u l=1.46u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1600 490 0 0 {name=C2D model=cap_cmim w=1.46u l=1.46u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 590 0 0 {name=MNS2 l=0.13u w=1.2u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1600 620 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1560 590 0 0 {name=l72 sig_type=std_logic lab=CODE2}
C {capa.sym} 1660 570 0 0 {name=CW9 m=1 value=0.4f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1660 600 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 640 790 0 0 {name=C3A model=cap_cmim w=1.46u l=1.46u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 800 790 0 0 {name=C3B model=cap_cmim w=1.46u l=1.46u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 960 790 0 0 {name=C3C model=cap_cmim w=1.46u l=1.46u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1120 790 0 0 {name=C3D model=cap_cmim w=1.46u l=1.46u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1280 790 0 0 {name=C3E model=cap_cmim w=1.46u l=1.46u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1440 790 0 0 {name=C3F model=cap_cmim w=1.46u l=1.46u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1600 790 0 0 {name=C3G model=cap_cmim w=1.46u l=1.46u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1760 790 0 0 {name=C3H model=cap_cmim w=1.46u l=1.46u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 890 0 0 {name=MNS3 l=0.13u w=2.4u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1760 920 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1720 890 0 0 {name=l75 sig_type=std_logic lab=CODE3}
C {capa.sym} 1820 870 0 0 {name=CW10 m=1 value=0.8f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1820 900 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 640 1090 0 0 {name=C4A model=cap_cmim w=1.46u l=1.46u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 800 1090 0 0 {name=C4B model=cap_cmim w=1.46u l=1.46u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 960 1090 0 0 {name=C4C model=cap_cmim w=1.46u l=1.46u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1120 1090 0 0 {name=C4D model=cap_cmim w=1.46u l=1.46u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1280 1090 0 0 {name=C4E model=cap_cmim w=1.46u l=1.46u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1440 1090 0 0 {name=C4F model=cap_cmim w=1.46u l=1.46u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1600 1090 0 0 {name=C4G model=cap_cmim w=1.46u l=1.46u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1760 1090 0 0 {name=C4H model=cap_cmim w=1.46u l=1.46u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 640 1390 0 0 {name=C4I model=cap_cmim w=1.46u l=1.46u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 800 1390 0 0 {name=C4J model=cap_cmim w=1.46u l=1.46u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 960 1390 0 0 {name=C4K model=cap_cmim w=1.46u l=1.46u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1120 1390 0 0 {name=C4L model=cap_cmim w=1.46u l=1.46u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1280 1390 0 0 {name=C4M model=cap_cmim w=1.46u l=1.46u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1440 1390 0 0 {name=C4N model=cap_cmim w=1.46u l=1.46u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1600 1390 0 0 {name=C4O model=cap_cmim w=1.46u l=1.46u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1760 1390 0 0 {name=C4P model=cap_cmim w=1.46u l=1.46u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 1490 0 0 {name=MNS4 l=0.13u w=4.8u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1760 1520 0 1 {name=l77 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1720 1490 0 0 {name=l78 sig_type=std_logic lab=CODE4}
C {capa.sym} 1820 1470 0 0 {name=CW11 m=1 value=1.6f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1820 1500 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1920 1690 0 0 {name=CHA model=cap_cmim w=6.1u l=6.1u m=1 spiceprefix=X}
C {capa.sym} 2000 1770 0 0 {name=CW13 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2000 1800 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2060 1790 0 0 {name=MNHA l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 1790 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2040 1790 0 0 {name=l93 sig_type=std_logic lab=HI}
C {sg13g2_pr/sg13_lv_nmos.sym} 2060 1890 0 0 {name=MNHA0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 1920 0 1 {name=l94 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2040 1890 0 0 {name=l95 sig_type=std_logic lab=CODE0}
C {sg13g2_pr/cap_cmim.sym} 2240 1690 0 0 {name=CHB model=cap_cmim w=8.66u l=8.66u m=1 spiceprefix=X}
C {capa.sym} 2320 1770 0 0 {name=CW14 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2320 1800 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 1790 0 0 {name=MNHB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2400 1790 0 1 {name=l97 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2360 1790 0 0 {name=l98 sig_type=std_logic lab=HI}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 1890 0 0 {name=MNHB1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2400 1920 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2360 1890 0 0 {name=l100 sig_type=std_logic lab=CODE1}
C {lab_wire.sym} 340 300 0 0 {name=l101 sig_type=std_logic lab=RAMP}
C {capa.sym} 280 1770 0 0 {name=CW15 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 280 1800 0 1 {name=l102 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -160 0 0 {name=MPW0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -190 0 1 {name=lt0f sig_type=std_logic lab=VDDC}
C {lab_pin.sym} 300 -160 0 0 {name=lt0a sig_type=std_logic lab=TRIM0}
C {lab_wire.sym} 340 -110 0 0 {name=lt0b sig_type=std_logic lab=ST0}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -60 0 0 {name=MPT0 l=4u w=0.62u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 300 -60 0 0 {name=lt0c sig_type=std_logic lab=PB}
C {lab_pin.sym} 370 -60 0 1 {name=lt0d sig_type=std_logic lab=VDDC}
C {lab_pin.sym} 340 -30 0 1 {name=lt0e sig_type=std_logic lab=RAMP}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -160 0 0 {name=MPW1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 -190 0 1 {name=lt1f sig_type=std_logic lab=VDDC}
C {lab_pin.sym} 420 -160 0 0 {name=lt1a sig_type=std_logic lab=TRIM1}
C {lab_wire.sym} 460 -110 0 0 {name=lt1b sig_type=std_logic lab=ST1}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -60 0 0 {name=MPT1 l=4u w=1.24u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -60 0 0 {name=lt1c sig_type=std_logic lab=PB}
C {lab_pin.sym} 490 -60 0 1 {name=lt1d sig_type=std_logic lab=VDDC}
C {lab_pin.sym} 460 -30 0 1 {name=lt1e sig_type=std_logic lab=RAMP}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -160 0 0 {name=MPW2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -190 0 1 {name=lt2f sig_type=std_logic lab=VDDC}
C {lab_pin.sym} 540 -160 0 0 {name=lt2a sig_type=std_logic lab=TRIM2}
C {lab_wire.sym} 580 -110 0 0 {name=lt2b sig_type=std_logic lab=ST2}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -60 0 0 {name=MPT2 l=4u w=2.48u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -60 0 0 {name=lt2c sig_type=std_logic lab=PB}
C {lab_pin.sym} 610 -60 0 1 {name=lt2d sig_type=std_logic lab=VDDC}
C {lab_pin.sym} 580 -30 0 1 {name=lt2e sig_type=std_logic lab=RAMP}
T {trim units as in the one-shot, so tauP follows the trimmed tauN} 300 -240 0 0 0.18 0.18 {}
C {capa.sym} 1370 3880 0 0 {name=CWS0 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1370 3850 0 0 {name=lws0a sig_type=std_logic lab=ST0}
C {lab_pin.sym} 1370 3910 0 0 {name=lws0b sig_type=std_logic lab=VSS}
C {capa.sym} 1480 3880 0 0 {name=CWS1 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1480 3850 0 0 {name=lws1a sig_type=std_logic lab=ST1}
C {lab_pin.sym} 1480 3910 0 0 {name=lws1b sig_type=std_logic lab=VSS}
C {capa.sym} 1590 3880 0 0 {name=CWS2 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1590 3850 0 0 {name=lws2a sig_type=std_logic lab=ST2}
C {lab_pin.sym} 1590 3910 0 0 {name=lws2b sig_type=std_logic lab=VSS}
N -100 140 -60 140 {lab=PB}
N -60 140 20 140 {lab=PB}
N 20 140 200 140 {lab=PB}
N 340 30 340 60 {lab=VDDC}
N 200 140 300 140 {lab=PB}
N 300 60 300 140 {lab=PB}
N 560 220 560 250 {lab=VSS}
N 800 30 800 60 {lab=VDDC}
N 340 90 340 140 {lab=RAMP}
N 340 140 560 140 {lab=RAMP}
N 560 140 800 140 {lab=RAMP}
N 800 140 1040 140 {lab=RAMP}
N 560 140 560 190 {lab=RAMP}
N 800 90 800 140 {lab=RAMP}
N 1080 30 1080 60 {lab=VDDC}
N 1080 220 1080 250 {lab=VSS}
N 1040 60 1040 140 {lab=RAMP}
N 1040 140 1040 220 {lab=RAMP}
N 1080 90 1080 140 {lab=TRIPB}
N 1080 140 1080 190 {lab=TRIPB}
N 1080 140 1200 140 {lab=TRIPB}
N 1200 140 1260 140 {lab=TRIPB}
N 1200 140 1200 170 {lab=TRIPB}
N 1440 30 1440 60 {lab=VDDC}
N 1440 220 1440 250 {lab=VSS}
N 1360 140 1400 140 {lab=START}
N 1400 60 1400 140 {lab=START}
N 1400 140 1400 220 {lab=START}
N 1440 90 1440 140 {lab=STARTB}
N 1440 140 1440 190 {lab=STARTB}
N 1440 140 1540 140 {lab=STARTB}
N 1540 140 1600 140 {lab=STARTB}
N 1600 140 1640 140 {lab=STARTB}
N 1600 140 1600 170 {lab=STARTB}
N 1680 30 1680 60 {lab=VDDC}
N 1680 220 1680 250 {lab=VSS}
N 1640 60 1640 140 {lab=STARTB}
N 1640 140 1640 220 {lab=STARTB}
N 1680 90 1680 140 {lab=STD}
N 1680 140 1680 190 {lab=STD}
N 1680 140 1780 140 {lab=STD}
N 1780 140 1860 140 {lab=STD}
N 1780 140 1780 170 {lab=STD}
N 2000 30 2000 60 {lab=VDDC}
N 2000 90 2000 140 {lab=PONB}
N 2240 30 2240 60 {lab=VDDC}
N 2240 90 2240 140 {lab=PONB}
N 2480 30 2480 60 {lab=VDDC}
N 2480 90 2480 140 {lab=PONB}
N 2480 250 2480 290 {lab=G1}
N 2480 420 2480 450 {lab=VSS}
N 2480 350 2480 390 {lab=G2}
N 2000 140 2240 140 {lab=PONB}
N 2240 140 2480 140 {lab=PONB}
N 2480 140 2480 190 {lab=PONB}
N 2480 140 2540 140 {lab=PONB}
N 2540 140 2580 140 {lab=PONB}
N 2580 140 2620 140 {lab=PONB}
N 2540 140 2540 160 {lab=PONB}
N 2540 160 2580 160 {lab=PONB}
N 2580 160 2580 170 {lab=PONB}
N 2660 30 2660 60 {lab=VDDC}
N 2660 220 2660 250 {lab=VSS}
N 2620 60 2620 140 {lab=PONB}
N 2620 140 2620 220 {lab=PONB}
N 2660 90 2660 140 {lab=PON}
N 2660 140 2660 190 {lab=PON}
N 2660 140 2760 140 {lab=PON}
N 2760 140 2840 140 {lab=PON}
N 2760 140 2760 170 {lab=PON}
N 3020 30 3020 60 {lab=VDDC}
N 3020 90 3020 240 {lab=HIB}
N 3260 30 3260 60 {lab=VDDC}
N 3260 90 3260 240 {lab=HIB}
N 3500 30 3500 60 {lab=VDDC}
N 3500 90 3500 240 {lab=HIB}
N 3740 30 3740 60 {lab=VDDC}
N 3740 90 3740 150 {lab=HP}
N 3740 210 3740 240 {lab=HIB}
N 3020 240 3260 240 {lab=HIB}
N 3260 240 3500 240 {lab=HIB}
N 3500 240 3740 240 {lab=HIB}
N 3740 240 3880 240 {lab=HIB}
N 3880 240 3960 240 {lab=HIB}
N 3880 240 3880 270 {lab=HIB}
N 3740 240 3740 270 {lab=HIB}
N 3740 330 3740 370 {lab=HN1}
N 3740 430 3740 470 {lab=HN2}
N 3740 660 3740 690 {lab=VSS}
N 3980 660 3980 690 {lab=VSS}
N 3740 530 3740 600 {lab=HN3}
N 3740 600 3740 630 {lab=HN3}
N 3740 600 3980 600 {lab=HN3}
N 3980 600 3980 630 {lab=HN3}
N 4000 150 4000 180 {lab=VDDC}
N 4000 300 4000 330 {lab=VSS}
N 3960 180 3960 240 {lab=HIB}
N 3960 240 3960 300 {lab=HIB}
N 4000 210 4000 240 {lab=HI}
N 4000 240 4000 270 {lab=HI}
N 4000 240 4100 240 {lab=HI}
N 4100 240 4180 240 {lab=HI}
N 4100 240 4100 270 {lab=HI}
N 640 520 700 520 {lab=P0}
N 640 590 640 620 {lab=VSS}
N 640 520 640 560 {lab=P0}
N 700 520 700 540 {lab=P0}
N 800 520 960 520 {lab=P1}
N 960 520 1020 520 {lab=P1}
N 960 590 960 620 {lab=VSS}
N 960 520 960 560 {lab=P1}
N 1020 520 1020 540 {lab=P1}
N 1120 520 1280 520 {lab=P2}
N 1280 520 1440 520 {lab=P2}
N 1440 520 1600 520 {lab=P2}
N 1600 520 1660 520 {lab=P2}
N 1600 590 1600 620 {lab=VSS}
N 1600 520 1600 560 {lab=P2}
N 1660 520 1660 540 {lab=P2}
N 640 820 800 820 {lab=P3}
N 800 820 960 820 {lab=P3}
N 960 820 1120 820 {lab=P3}
N 1120 820 1280 820 {lab=P3}
N 1280 820 1440 820 {lab=P3}
N 1440 820 1600 820 {lab=P3}
N 1600 820 1760 820 {lab=P3}
N 1760 820 1820 820 {lab=P3}
N 1760 890 1760 920 {lab=VSS}
N 1760 820 1760 860 {lab=P3}
N 1820 820 1820 840 {lab=P3}
N 640 1120 800 1120 {lab=P4}
N 800 1120 960 1120 {lab=P4}
N 960 1120 1120 1120 {lab=P4}
N 1120 1120 1280 1120 {lab=P4}
N 1280 1120 1440 1120 {lab=P4}
N 1440 1120 1600 1120 {lab=P4}
N 1600 1120 1760 1120 {lab=P4}
N 1760 1120 1840 1120 {lab=P4}
N 1840 1120 1840 1420 {lab=P4}
N 1820 1420 1840 1420 {lab=P4}
N 1760 1420 1820 1420 {lab=P4}
N 640 1420 800 1420 {lab=P4}
N 800 1420 960 1420 {lab=P4}
N 960 1420 1120 1420 {lab=P4}
N 1120 1420 1280 1420 {lab=P4}
N 1280 1420 1440 1420 {lab=P4}
N 1440 1420 1600 1420 {lab=P4}
N 1600 1420 1760 1420 {lab=P4}
N 1760 1490 1760 1520 {lab=VSS}
N 1760 1420 1760 1460 {lab=P4}
N 1820 1420 1820 1440 {lab=P4}
N 1920 1720 2000 1720 {lab=HA}
N 2000 1720 2080 1720 {lab=HA}
N 2000 1720 2000 1740 {lab=HA}
N 2080 1890 2080 1920 {lab=VSS}
N 2080 1720 2080 1760 {lab=HA}
N 2080 1820 2080 1860 {lab=HAS}
N 2240 1720 2320 1720 {lab=HB}
N 2320 1720 2400 1720 {lab=HB}
N 2320 1720 2320 1740 {lab=HB}
N 2400 1890 2400 1920 {lab=VSS}
N 2400 1720 2400 1760 {lab=HB}
N 2400 1820 2400 1860 {lab=HBS}
N 340 140 340 300 {lab=RAMP}
N 340 300 340 460 {lab=RAMP}
N 340 460 340 760 {lab=RAMP}
N 340 760 340 1060 {lab=RAMP}
N 340 1060 340 1360 {lab=RAMP}
N 340 1360 340 1660 {lab=RAMP}
N 340 460 480 460 {lab=RAMP}
N 480 460 640 460 {lab=RAMP}
N 640 460 800 460 {lab=RAMP}
N 800 460 960 460 {lab=RAMP}
N 960 460 1120 460 {lab=RAMP}
N 1120 460 1280 460 {lab=RAMP}
N 1280 460 1440 460 {lab=RAMP}
N 1440 460 1600 460 {lab=RAMP}
N 340 760 640 760 {lab=RAMP}
N 640 760 800 760 {lab=RAMP}
N 800 760 960 760 {lab=RAMP}
N 960 760 1120 760 {lab=RAMP}
N 1120 760 1280 760 {lab=RAMP}
N 1280 760 1440 760 {lab=RAMP}
N 1440 760 1600 760 {lab=RAMP}
N 1600 760 1760 760 {lab=RAMP}
N 340 1060 640 1060 {lab=RAMP}
N 640 1060 800 1060 {lab=RAMP}
N 800 1060 960 1060 {lab=RAMP}
N 960 1060 1120 1060 {lab=RAMP}
N 1120 1060 1280 1060 {lab=RAMP}
N 1280 1060 1440 1060 {lab=RAMP}
N 1440 1060 1600 1060 {lab=RAMP}
N 1600 1060 1760 1060 {lab=RAMP}
N 340 1360 640 1360 {lab=RAMP}
N 640 1360 800 1360 {lab=RAMP}
N 800 1360 960 1360 {lab=RAMP}
N 960 1360 1120 1360 {lab=RAMP}
N 1120 1360 1280 1360 {lab=RAMP}
N 1280 1360 1440 1360 {lab=RAMP}
N 1440 1360 1600 1360 {lab=RAMP}
N 1600 1360 1760 1360 {lab=RAMP}
N 340 1660 480 1660 {lab=RAMP}
N 480 1660 1920 1660 {lab=RAMP}
N 1920 1660 2240 1660 {lab=RAMP}
N 340 1660 340 1730 {lab=RAMP}
N 280 1730 340 1730 {lab=RAMP}
N 280 1730 280 1740 {lab=RAMP}
N 720 1790 720 1820 {lab=VSS}
N 920 1790 920 1820 {lab=VSS}
N 1120 1790 1120 1820 {lab=VSS}
N 1320 1790 1320 1820 {lab=VSS}
N 1520 1790 1520 1820 {lab=VSS}
N 720 2190 720 2220 {lab=VSS}
N 920 2190 920 2220 {lab=VSS}
N 1120 2190 1120 2220 {lab=VSS}
N 1320 2190 1320 2220 {lab=VSS}
N 720 2690 720 2720 {lab=VSS}
N 920 2590 920 2620 {lab=VSS}
N 1120 2590 1120 2620 {lab=VSS}
N 1320 2590 1320 2620 {lab=VSS}
N 720 2990 720 3020 {lab=VSS}
N 920 2990 920 3020 {lab=VSS}
N 1120 2990 1120 3020 {lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 480 1690 0 0 {name=CJ1 model=cap_cmim w=1.325u l=1.325u m=1 spiceprefix=X}
C {lab_wire.sym} 520 1720 0 0 {name=l301 sig_type=std_logic lab=J1}
C {capa.sym} 560 1770 0 0 {name=CWJ1 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 560 1800 0 1 {name=l302 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1790 0 0 {name=MNJ1_0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 1790 0 0 {name=l303 sig_type=std_logic lab=CODE0}
C {lab_pin.sym} 720 1820 0 1 {name=l304 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1790 0 0 {name=MNJ1_1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 1790 0 0 {name=l305 sig_type=std_logic lab=CODE1}
C {lab_pin.sym} 920 1820 0 1 {name=l306 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1790 0 0 {name=MNJ1_2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 1790 0 0 {name=l307 sig_type=std_logic lab=CODE2}
C {lab_pin.sym} 1120 1820 0 1 {name=l308 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1790 0 0 {name=MNJ1_3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1790 0 0 {name=l309 sig_type=std_logic lab=CODE3}
C {lab_pin.sym} 1320 1820 0 1 {name=l310 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1790 0 0 {name=MNJ1_4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 1790 0 0 {name=l311 sig_type=std_logic lab=CODE4}
C {lab_pin.sym} 1520 1820 0 1 {name=l312 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 480 2090 0 0 {name=CJ2 model=cap_cmim w=1.65u l=1.65u m=1 spiceprefix=X}
C {lab_wire.sym} 520 2120 0 0 {name=l313 sig_type=std_logic lab=J2}
C {capa.sym} 560 2170 0 0 {name=CWJ2 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 560 2200 0 1 {name=l314 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2190 0 0 {name=MNJ2_1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 2190 0 0 {name=l315 sig_type=std_logic lab=CODE1}
C {lab_pin.sym} 720 2220 0 1 {name=l316 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2190 0 0 {name=MNJ2_2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 2190 0 0 {name=l317 sig_type=std_logic lab=CODE2}
C {lab_pin.sym} 920 2220 0 1 {name=l318 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 2190 0 0 {name=MNJ2_3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 2190 0 0 {name=l319 sig_type=std_logic lab=CODE3}
C {lab_pin.sym} 1120 2220 0 1 {name=l320 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 2190 0 0 {name=MNJ2_4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 2190 0 0 {name=l321 sig_type=std_logic lab=CODE4}
C {lab_pin.sym} 1320 2220 0 1 {name=l322 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 480 2490 0 0 {name=CJ3 model=cap_cmim w=2.16u l=2.16u m=1 spiceprefix=X}
C {lab_wire.sym} 520 2520 0 0 {name=l323 sig_type=std_logic lab=J3}
C {capa.sym} 560 2570 0 0 {name=CWJ3 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 560 2600 0 1 {name=l324 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2590 0 0 {name=MNJ3_0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 2590 0 0 {name=l325 sig_type=std_logic lab=CODE0}
C {lab_pin.sym} 720 2590 0 1 {name=l326 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2690 0 0 {name=MNJ3_1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 2690 0 0 {name=l327 sig_type=std_logic lab=CODE1}
C {lab_pin.sym} 720 2720 0 1 {name=l328 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2590 0 0 {name=MNJ3_2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 2590 0 0 {name=l329 sig_type=std_logic lab=CODE2}
C {lab_pin.sym} 920 2620 0 1 {name=l330 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 2590 0 0 {name=MNJ3_3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 2590 0 0 {name=l331 sig_type=std_logic lab=CODE3}
C {lab_pin.sym} 1120 2620 0 1 {name=l332 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 2590 0 0 {name=MNJ3_4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 2590 0 0 {name=l333 sig_type=std_logic lab=CODE4}
C {lab_pin.sym} 1320 2620 0 1 {name=l334 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 480 2890 0 0 {name=CJ4 model=cap_cmim w=2.67u l=2.67u m=1 spiceprefix=X}
C {lab_wire.sym} 520 2920 0 0 {name=l335 sig_type=std_logic lab=J4}
C {capa.sym} 560 2970 0 0 {name=CWJ4 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 560 3000 0 1 {name=l336 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2990 0 0 {name=MNJ4_2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 2990 0 0 {name=l337 sig_type=std_logic lab=CODE2}
C {lab_pin.sym} 720 3020 0 1 {name=l338 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2990 0 0 {name=MNJ4_3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 2990 0 0 {name=l339 sig_type=std_logic lab=CODE3}
C {lab_pin.sym} 920 3020 0 1 {name=l340 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 2990 0 0 {name=MNJ4_4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 2990 0 0 {name=l341 sig_type=std_logic lab=CODE4}
C {lab_pin.sym} 1120 3020 0 1 {name=l342 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 480 3290 0 0 {name=CJ5 model=cap_cmim w=3.52u l=3.52u m=1 spiceprefix=X}
C {lab_wire.sym} 520 3320 0 0 {name=l343 sig_type=std_logic lab=J5}
C {capa.sym} 560 3370 0 0 {name=CWJ5 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 560 3400 0 1 {name=l344 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 3390 0 0 {name=MNJ5_2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 3390 0 0 {name=l345 sig_type=std_logic lab=CODE2}
C {lab_pin.sym} 720 3390 0 1 {name=l346 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 820 3440 0 0 {name=l347 sig_type=std_logic lab=J5S}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 3490 0 0 {name=MNJ5_0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 3490 0 0 {name=l348 sig_type=std_logic lab=CODE0}
C {lab_pin.sym} 720 3520 0 1 {name=l349 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 3490 0 0 {name=MNJ5_1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 3490 0 0 {name=l350 sig_type=std_logic lab=CODE1}
C {lab_pin.sym} 920 3520 0 1 {name=l351 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 3390 0 0 {name=MNJ5_3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 3390 0 0 {name=l352 sig_type=std_logic lab=CODE3}
C {lab_pin.sym} 1120 3420 0 1 {name=l353 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 3390 0 0 {name=MNJ5_4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 3390 0 0 {name=l354 sig_type=std_logic lab=CODE4}
C {lab_pin.sym} 1320 3420 0 1 {name=l355 sig_type=std_logic lab=VSS}
N 340 1730 340 3260 {lab=RAMP}
N 480 1720 560 1720 {lab=J1}
N 560 1720 560 1740 {lab=J1}
N 560 1720 720 1720 {lab=J1}
N 720 1720 720 1760 {lab=J1}
N 720 1790 720 1820 {lab=VSS}
N 720 1720 920 1720 {lab=J1}
N 920 1720 920 1760 {lab=J1}
N 920 1790 920 1820 {lab=VSS}
N 920 1720 1120 1720 {lab=J1}
N 1120 1720 1120 1760 {lab=J1}
N 1120 1790 1120 1820 {lab=VSS}
N 1120 1720 1320 1720 {lab=J1}
N 1320 1720 1320 1760 {lab=J1}
N 1320 1790 1320 1820 {lab=VSS}
N 1320 1720 1520 1720 {lab=J1}
N 1520 1720 1520 1760 {lab=J1}
N 1520 1790 1520 1820 {lab=VSS}
N 340 2060 480 2060 {lab=RAMP}
N 480 2120 560 2120 {lab=J2}
N 560 2120 560 2140 {lab=J2}
N 560 2120 720 2120 {lab=J2}
N 720 2120 720 2160 {lab=J2}
N 720 2190 720 2220 {lab=VSS}
N 720 2120 920 2120 {lab=J2}
N 920 2120 920 2160 {lab=J2}
N 920 2190 920 2220 {lab=VSS}
N 920 2120 1120 2120 {lab=J2}
N 1120 2120 1120 2160 {lab=J2}
N 1120 2190 1120 2220 {lab=VSS}
N 1120 2120 1320 2120 {lab=J2}
N 1320 2120 1320 2160 {lab=J2}
N 1320 2190 1320 2220 {lab=VSS}
N 340 2460 480 2460 {lab=RAMP}
N 480 2520 560 2520 {lab=J3}
N 560 2520 560 2540 {lab=J3}
N 560 2520 720 2520 {lab=J3}
N 720 2520 720 2560 {lab=J3}
N 720 2620 720 2660 {lab=J3S}
N 720 2690 720 2720 {lab=VSS}
N 720 2520 920 2520 {lab=J3}
N 920 2520 920 2560 {lab=J3}
N 920 2590 920 2620 {lab=VSS}
N 920 2520 1120 2520 {lab=J3}
N 1120 2520 1120 2560 {lab=J3}
N 1120 2590 1120 2620 {lab=VSS}
N 1120 2520 1320 2520 {lab=J3}
N 1320 2520 1320 2560 {lab=J3}
N 1320 2590 1320 2620 {lab=VSS}
N 340 2860 480 2860 {lab=RAMP}
N 480 2920 560 2920 {lab=J4}
N 560 2920 560 2940 {lab=J4}
N 560 2920 720 2920 {lab=J4}
N 720 2920 720 2960 {lab=J4}
N 720 2990 720 3020 {lab=VSS}
N 720 2920 920 2920 {lab=J4}
N 920 2920 920 2960 {lab=J4}
N 920 2990 920 3020 {lab=VSS}
N 920 2920 1120 2920 {lab=J4}
N 1120 2920 1120 2960 {lab=J4}
N 1120 2990 1120 3020 {lab=VSS}
N 340 3260 480 3260 {lab=RAMP}
N 480 3320 560 3320 {lab=J5}
N 560 3320 560 3340 {lab=J5}
N 560 3320 720 3320 {lab=J5}
N 720 3320 720 3360 {lab=J5}
N 720 3420 720 3440 {lab=J5S}
N 720 3440 920 3440 {lab=J5S}
N 720 3440 720 3460 {lab=J5S}
N 720 3490 720 3520 {lab=VSS}
N 920 3440 920 3460 {lab=J5S}
N 920 3490 920 3520 {lab=VSS}
N 720 3320 1120 3320 {lab=J5}
N 1120 3320 1120 3360 {lab=J5}
N 1120 3390 1120 3420 {lab=VSS}
N 1120 3320 1320 3320 {lab=J5}
N 1320 3320 1320 3360 {lab=J5}
N 1320 3390 1320 3420 {lab=VSS}
N 340 -160 340 -190 {lab=VDDC}
N 340 -130 340 -90 {lab=ST0}
N 340 -60 370 -60 {lab=VDDC}
N 460 -160 460 -190 {lab=VDDC}
N 460 -130 460 -90 {lab=ST1}
N 460 -60 490 -60 {lab=VDDC}
N 580 -160 580 -190 {lab=VDDC}
N 580 -130 580 -90 {lab=ST2}
N 580 -60 610 -60 {lab=VDDC}
