v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -280 -40 0 0 {name=p1 lab=tap2}
N -280 -40 -200 -40 {}
C {lab_pin.sym} -200 -40 0 1 {name=l1 sig_type=std_logic lab=tap2}
C {ipin.sym} -280 0 0 0 {name=p2 lab=CER}
N -280 0 -200 0 {}
C {lab_pin.sym} -200 0 0 1 {name=l2 sig_type=std_logic lab=CER}
C {ipin.sym} -280 40 0 0 {name=p3 lab=WER}
N -280 40 -200 40 {}
C {lab_pin.sym} -200 40 0 1 {name=l3 sig_type=std_logic lab=WER}
C {ipin.sym} -280 80 0 0 {name=p4 lab=dwlx}
N -280 80 -200 80 {}
C {lab_pin.sym} -200 80 0 1 {name=l4 sig_type=std_logic lab=dwlx}
C {ipin.sym} -280 120 0 0 {name=p5 lab=arm}
N -280 120 -200 120 {}
C {lab_pin.sym} -200 120 0 1 {name=l5 sig_type=std_logic lab=arm}
C {ipin.sym} -280 160 0 0 {name=p6 lab=tap15}
N -280 160 -200 160 {}
C {lab_pin.sym} -200 160 0 1 {name=l6 sig_type=std_logic lab=tap15}
C {ipin.sym} -280 1400 0 0 {name=p7 lab=web}
N -280 1400 -200 1400 {}
C {lab_pin.sym} -200 1400 0 1 {name=l7 sig_type=std_logic lab=web}
C {ipin.sym} -280 1440 0 0 {name=p8 lab=tap13}
N -280 1440 -200 1440 {}
C {lab_pin.sym} -200 1440 0 1 {name=l8 sig_type=std_logic lab=tap13}
C {ipin.sym} -280 2500 0 0 {name=p9 lab=tap11}
N -280 2500 -200 2500 {}
C {lab_pin.sym} -200 2500 0 1 {name=l9 sig_type=std_logic lab=tap11}
C {iopin.sym} -280 -400 0 0 {name=p10 lab=VDD}
N -280 -400 -200 -400 {}
C {lab_pin.sym} -200 -400 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {iopin.sym} -280 560 0 0 {name=p11 lab=VSS}
N -280 560 -200 560 {}
C {lab_pin.sym} -200 560 0 1 {name=l11 sig_type=std_logic lab=VSS}
N -200 -400 1700 -400 {}
N -200 560 1700 560 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MPisogate1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -100 0 1 {name=l12 sig_type=std_logic lab=VDD}
N 20 -130 20 -400 {}
N 20 -70 20 0 {}
C {lab_pin.sym} -20 -100 0 0 {name=l13 sig_type=std_logic lab=tap15}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -280 0 0 {name=MPisogate2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -280 0 1 {name=l14 sig_type=std_logic lab=VDD}
N 180 -310 180 -400 {}
N 180 -250 180 -220 {}
C {lab_pin.sym} 140 -280 0 0 {name=l15 sig_type=std_logic lab=tap2}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -280 0 0 {name=MPisogate3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -280 0 1 {name=l16 sig_type=std_logic lab=VDD}
N 340 -310 340 -400 {}
N 340 -250 340 -220 {}
C {lab_pin.sym} 300 -280 0 0 {name=l17 sig_type=std_logic lab=CER}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -280 0 0 {name=MPisogate4 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 -280 0 1 {name=l18 sig_type=std_logic lab=VDD}
N 500 -310 500 -400 {}
N 500 -250 500 -220 {}
C {lab_pin.sym} 460 -280 0 0 {name=l19 sig_type=std_logic lab=WER}
N 180 -220 500 -220 {}
C {lab_pin.sym} 340 -220 0 1 {name=l20 sig_type=std_logic lab=isogate_p}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -100 0 0 {name=MPisogate5 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -100 0 1 {name=l21 sig_type=std_logic lab=VDD}
N 180 -130 180 -220 {}
N 180 -70 180 0 {}
C {lab_pin.sym} 140 -100 0 0 {name=l22 sig_type=std_logic lab=dwlx}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -100 0 0 {name=MPisogate6 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -100 0 1 {name=l23 sig_type=std_logic lab=VDD}
N 340 -130 340 -220 {}
N 340 -70 340 0 {}
C {lab_pin.sym} 300 -100 0 0 {name=l24 sig_type=std_logic lab=arm}
N 20 0 800 0 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MNisogate1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 100 0 1 {name=l25 sig_type=std_logic lab=VSS}
N 20 0 20 70 {}
C {lab_pin.sym} -20 100 0 0 {name=l26 sig_type=std_logic lab=tap2}
C {lab_pin.sym} 20 140 0 0 {name=l27 sig_type=std_logic lab=isogate_n0}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 180 0 0 {name=MNisogate2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 180 0 1 {name=l28 sig_type=std_logic lab=VSS}
N 20 130 20 150 {}
C {lab_pin.sym} -20 180 0 0 {name=l29 sig_type=std_logic lab=CER}
C {lab_pin.sym} 20 220 0 0 {name=l30 sig_type=std_logic lab=isogate_n1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MNisogate3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 260 0 1 {name=l31 sig_type=std_logic lab=VSS}
N 20 210 20 230 {}
C {lab_pin.sym} -20 260 0 0 {name=l32 sig_type=std_logic lab=WER}
N 20 290 20 400 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=MNisogate4 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 100 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 180 0 0 {name=MNisogate5 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 180 0 1 {name=l34 sig_type=std_logic lab=VSS}
N 420 0 420 70 {}
N 420 130 420 150 {}
C {lab_pin.sym} 380 100 0 0 {name=l35 sig_type=std_logic lab=dwlx}
C {lab_pin.sym} 380 180 0 0 {name=l36 sig_type=std_logic lab=arm}
C {lab_pin.sym} 420 140 0 1 {name=l37 sig_type=std_logic lab=isogate_n3}
N 420 210 420 400 {}
N 420 400 20 400 {}
C {lab_pin.sym} 220 400 0 1 {name=l38 sig_type=std_logic lab=isogate_n2}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 450 0 0 {name=MNisogate6 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l39 sig_type=std_logic lab=VSS}
N 20 400 20 420 {}
N 20 480 20 560 {}
C {lab_pin.sym} -20 450 0 0 {name=l40 sig_type=std_logic lab=tap15}
T {ISO gate: 1.6 um read
branch for a quick ISO,
write branch 4 high so ISO
trails ACC} 560 100 0 0 0.15 0.15 {}
N 800 0 940 0 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -100 0 0 {name=MPisodrv l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -100 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=MNisodrv l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 100 0 1 {name=l42 sig_type=std_logic lab=VSS}
N 1020 -130 1020 -400 {}
N 1020 130 1020 560 {}
N 1020 -70 1020 70 {}
N 980 -100 980 100 {}
N 940 0 980 0 {}
N 1020 0 1060 0 {}
C {lab_pin.sym} 940 0 0 0 {name=l43 sig_type=std_logic lab=isob}
C {lab_pin.sym} 1060 0 0 1 {name=l44 sig_type=std_logic lab=ISO}
T {16 isolation PMOS of 1 um, three
gate inputs and 45 um, about 45 fF} 940 580 0 0 0.15 0.15 {}
C {opin.sym} 1900 0 0 0 {name=p12 lab=ISO}
N 1820 0 1900 0 {}
C {lab_pin.sym} 1820 0 0 0 {name=l45 sig_type=std_logic lab=ISO}
N 1060 0 1820 0 {}
N -200 1140 1700 1140 {}
C {lab_pin.sym} -200 1140 0 0 {name=l46 sig_type=std_logic lab=VDD}
N -200 1820 1700 1820 {}
C {lab_pin.sym} -200 1820 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=MPsaegate1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1300 0 1 {name=l48 sig_type=std_logic lab=VDD}
N 20 1270 20 1140 {}
N 20 1330 20 1400 {}
C {lab_pin.sym} -20 1300 0 0 {name=l49 sig_type=std_logic lab=ISO}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 1300 0 0 {name=MPsaegate2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 1300 0 1 {name=l50 sig_type=std_logic lab=VDD}
N 180 1270 180 1140 {}
N 180 1330 180 1400 {}
C {lab_pin.sym} 140 1300 0 0 {name=l51 sig_type=std_logic lab=web}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1300 0 0 {name=MPsaegate3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1300 0 1 {name=l52 sig_type=std_logic lab=VDD}
N 340 1270 340 1140 {}
N 340 1330 340 1400 {}
C {lab_pin.sym} 300 1300 0 0 {name=l53 sig_type=std_logic lab=tap13}
N 20 1400 380 1400 {}
C {lab_pin.sym} 380 1400 0 1 {name=l54 sig_type=std_logic lab=saeb}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=MNsaegate1 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1500 0 1 {name=l55 sig_type=std_logic lab=VSS}
N 20 1400 20 1470 {}
C {lab_pin.sym} -20 1500 0 0 {name=l56 sig_type=std_logic lab=ISO}
N 20 1530 20 1550 {}
C {lab_pin.sym} 20 1540 0 0 {name=l57 sig_type=std_logic lab=saegate_n0}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1580 0 0 {name=MNsaegate2 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1580 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 1580 0 0 {name=l59 sig_type=std_logic lab=web}
N 20 1610 20 1630 {}
C {lab_pin.sym} 20 1620 0 0 {name=l60 sig_type=std_logic lab=saegate_n1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1660 0 0 {name=MNsaegate3 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1660 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 1660 0 0 {name=l62 sig_type=std_logic lab=tap13}
N 20 1690 20 1820 {}
T {NAND3 on ISO, so SAE always follows ISO. 2.4 um stack for the 18 um
driver} -60 1840 0 0 0.15 0.15 {}
N 380 1400 940 1400 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1300 0 0 {name=MPsaedrv l=0.13u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1300 0 1 {name=l63 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1500 0 0 {name=MNsaedrv l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1500 0 1 {name=l64 sig_type=std_logic lab=VSS}
N 1020 1270 1020 1140 {}
N 1020 1530 1020 1820 {}
N 1020 1330 1020 1470 {}
N 980 1300 980 1500 {}
N 940 1400 980 1400 {}
N 1020 1400 1060 1400 {}
C {lab_pin.sym} 940 1400 0 0 {name=l65 sig_type=std_logic lab=saeb}
C {lab_pin.sym} 1060 1400 0 1 {name=l66 sig_type=std_logic lab=SAE}
T {8 latch tails of 4 um and 8 output
latches of 11 um, 120 um of gate
and 9 fF of wire, about 200 fF} 940 1840 0 0 0.15 0.15 {}
C {opin.sym} 1900 1400 0 0 {name=p13 lab=SAE}
N 1820 1400 1900 1400 {}
C {lab_pin.sym} 1820 1400 0 0 {name=l67 sig_type=std_logic lab=SAE}
N 1060 1400 1820 1400 {}
N -200 2240 1700 2240 {}
C {lab_pin.sym} -200 2240 0 0 {name=l68 sig_type=std_logic lab=VDD}
N -200 2920 1700 2920 {}
C {lab_pin.sym} -200 2920 0 0 {name=l69 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=MPwdegate1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2400 0 1 {name=l70 sig_type=std_logic lab=VDD}
N 20 2370 20 2240 {}
N 20 2430 20 2500 {}
C {lab_pin.sym} -20 2400 0 0 {name=l71 sig_type=std_logic lab=ISO}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 2400 0 0 {name=MPwdegate2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 2400 0 1 {name=l72 sig_type=std_logic lab=VDD}
N 180 2370 180 2240 {}
N 180 2430 180 2500 {}
C {lab_pin.sym} 140 2400 0 0 {name=l73 sig_type=std_logic lab=WER}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 2400 0 0 {name=MPwdegate3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 2400 0 1 {name=l74 sig_type=std_logic lab=VDD}
N 340 2370 340 2240 {}
N 340 2430 340 2500 {}
C {lab_pin.sym} 300 2400 0 0 {name=l75 sig_type=std_logic lab=tap11}
N 20 2500 380 2500 {}
C {lab_pin.sym} 380 2500 0 1 {name=l76 sig_type=std_logic lab=wdeb}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2600 0 0 {name=MNwdegate1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2600 0 1 {name=l77 sig_type=std_logic lab=VSS}
N 20 2500 20 2570 {}
C {lab_pin.sym} -20 2600 0 0 {name=l78 sig_type=std_logic lab=ISO}
N 20 2630 20 2650 {}
C {lab_pin.sym} 20 2640 0 0 {name=l79 sig_type=std_logic lab=wdegate_n0}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2680 0 0 {name=MNwdegate2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2680 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 2680 0 0 {name=l81 sig_type=std_logic lab=WER}
N 20 2710 20 2730 {}
C {lab_pin.sym} 20 2720 0 0 {name=l82 sig_type=std_logic lab=wdegate_n1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2760 0 0 {name=MNwdegate3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2760 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 2760 0 0 {name=l84 sig_type=std_logic lab=tap11}
N 20 2790 20 2920 {}
T {NAND3 on ISO, so WDE follows ISO} -60 2940 0 0 0.15 0.15 {}
N 380 2500 940 2500 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2400 0 0 {name=MPwdedrv l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 2400 0 1 {name=l85 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2600 0 0 {name=MNwdedrv l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 2600 0 1 {name=l86 sig_type=std_logic lab=VSS}
N 1020 2370 1020 2240 {}
N 1020 2630 1020 2920 {}
N 1020 2430 1020 2570 {}
N 980 2400 980 2600 {}
N 940 2500 980 2500 {}
N 1020 2500 1060 2500 {}
C {lab_pin.sym} 940 2500 0 0 {name=l87 sig_type=std_logic lab=wdeb}
C {lab_pin.sym} 1060 2500 0 1 {name=l88 sig_type=std_logic lab=WDE}
T {16 pass-gate NMOS of 1 um and 45
um, about 50 fF} 940 2940 0 0 0.15 0.15 {}
C {opin.sym} 1900 2500 0 0 {name=p14 lab=WDE}
N 1820 2500 1900 2500 {}
C {lab_pin.sym} 1820 2500 0 0 {name=l89 sig_type=std_logic lab=WDE}
N 1060 2500 1820 2500 {}
