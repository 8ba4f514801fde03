v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -280 0 0 0 {name=p1 lab=WER}
N -280 0 -200 0 {}
C {lab_pin.sym} -200 0 0 1 {name=l1 sig_type=std_logic lab=WER}
C {ipin.sym} -280 900 0 0 {name=p2 lab=tap2}
N -280 900 -200 900 {}
C {lab_pin.sym} -200 900 0 1 {name=l2 sig_type=std_logic lab=tap2}
C {ipin.sym} -280 940 0 0 {name=p3 lab=tap11}
N -280 940 -200 940 {}
C {lab_pin.sym} -200 940 0 1 {name=l3 sig_type=std_logic lab=tap11}
C {ipin.sym} -280 980 0 0 {name=p4 lab=CER}
N -280 980 -200 980 {}
C {lab_pin.sym} -200 980 0 1 {name=l4 sig_type=std_logic lab=CER}
C {ipin.sym} -280 1900 0 0 {name=p5 lab=tap4}
N -280 1900 -200 1900 {}
C {lab_pin.sym} -200 1900 0 1 {name=l5 sig_type=std_logic lab=tap4}
C {ipin.sym} -280 1940 0 0 {name=p6 lab=tap9}
N -280 1940 -200 1940 {}
C {lab_pin.sym} -200 1940 0 1 {name=l6 sig_type=std_logic lab=tap9}
C {ipin.sym} -280 1980 0 0 {name=p7 lab=tap7}
N -280 1980 -200 1980 {}
C {lab_pin.sym} -200 1980 0 1 {name=l7 sig_type=std_logic lab=tap7}
C {iopin.sym} -280 -260 0 0 {name=p8 lab=VDD}
N -280 -260 -200 -260 {}
C {lab_pin.sym} -200 -260 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {iopin.sym} -280 260 0 0 {name=p9 lab=VSS}
N -280 260 -200 260 {}
C {lab_pin.sym} -200 260 0 1 {name=l9 sig_type=std_logic lab=VSS}
N -200 -260 1400 -260 {}
N -200 260 1400 260 {}
N -200 0 -60 0 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MPweinv l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -100 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MNweinv l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 100 0 1 {name=l11 sig_type=std_logic lab=VSS}
N 20 -130 20 -260 {}
N 20 130 20 260 {}
N 20 -70 20 70 {}
N -20 -100 -20 100 {}
N -60 0 -20 0 {}
N 20 0 60 0 {}
C {lab_pin.sym} -60 0 0 0 {name=l12 sig_type=std_logic lab=WER}
C {lab_pin.sym} 60 0 0 1 {name=l13 sig_type=std_logic lab=web}
T {light load on the register} -60 280 0 0 0.15 0.15 {}
C {opin.sym} 1500 0 0 0 {name=p10 lab=web}
N 1420 0 1500 0 {}
C {lab_pin.sym} 1420 0 0 0 {name=l14 sig_type=std_logic lab=web}
N 60 0 1420 0 {}
N -200 640 1400 640 {}
C {lab_pin.sym} -200 640 0 0 {name=l15 sig_type=std_logic lab=VDD}
N -200 1320 1400 1320 {}
C {lab_pin.sym} -200 1320 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MPaccgate1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 800 0 1 {name=l17 sig_type=std_logic lab=VDD}
N 20 770 20 640 {}
N 20 830 20 900 {}
C {lab_pin.sym} -20 800 0 0 {name=l18 sig_type=std_logic lab=tap2}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 800 0 0 {name=MPaccgate2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 800 0 1 {name=l19 sig_type=std_logic lab=VDD}
N 180 770 180 640 {}
N 180 830 180 900 {}
C {lab_pin.sym} 140 800 0 0 {name=l20 sig_type=std_logic lab=tap11}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 800 0 0 {name=MPaccgate3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 800 0 1 {name=l21 sig_type=std_logic lab=VDD}
N 340 770 340 640 {}
N 340 830 340 900 {}
C {lab_pin.sym} 300 800 0 0 {name=l22 sig_type=std_logic lab=CER}
N 20 900 380 900 {}
C {lab_pin.sym} 380 900 0 1 {name=l23 sig_type=std_logic lab=accb}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MNaccgate1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1000 0 1 {name=l24 sig_type=std_logic lab=VSS}
N 20 900 20 970 {}
C {lab_pin.sym} -20 1000 0 0 {name=l25 sig_type=std_logic lab=tap2}
N 20 1030 20 1050 {}
C {lab_pin.sym} 20 1040 0 0 {name=l26 sig_type=std_logic lab=accgate_n0}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1080 0 0 {name=MNaccgate2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1080 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 1080 0 0 {name=l28 sig_type=std_logic lab=tap11}
N 20 1110 20 1130 {}
C {lab_pin.sym} 20 1120 0 0 {name=l29 sig_type=std_logic lab=accgate_n1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1160 0 0 {name=MNaccgate3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1160 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 1160 0 0 {name=l31 sig_type=std_logic lab=CER}
N 20 1190 20 1320 {}
T {NAND3 predriver, 1.2 um stack for the 5.5 um driver} -60 1340 0 0 0.15 0.15 {}
N 380 900 640 900 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 800 0 0 {name=MPaccdrv l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 800 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1000 0 0 {name=MNaccdrv l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1000 0 1 {name=l33 sig_type=std_logic lab=VSS}
N 720 770 720 640 {}
N 720 1030 720 1320 {}
N 720 830 720 970 {}
N 680 800 680 1000 {}
N 640 900 680 900 {}
N 720 900 760 900 {}
C {lab_pin.sym} 640 900 0 0 {name=l34 sig_type=std_logic lab=accb}
C {lab_pin.sym} 760 900 0 1 {name=l35 sig_type=std_logic lab=ACC}
T {48 precharge gates and 45 um,
about 55 fF} 640 1340 0 0 0.15 0.15 {}
C {opin.sym} 1500 900 0 0 {name=p11 lab=ACC}
N 1420 900 1500 900 {}
C {lab_pin.sym} 1420 900 0 0 {name=l36 sig_type=std_logic lab=ACC}
N 760 900 1420 900 {}
N -200 1560 1400 1560 {}
C {lab_pin.sym} -200 1560 0 0 {name=l37 sig_type=std_logic lab=VDD}
N -200 2400 1400 2400 {}
C {lab_pin.sym} -200 2400 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=MPwlgate1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1800 0 1 {name=l39 sig_type=std_logic lab=VDD}
N 20 1770 20 1560 {}
N 20 1830 20 1900 {}
C {lab_pin.sym} -20 1800 0 0 {name=l40 sig_type=std_logic lab=tap4}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 1800 0 0 {name=MPwlgate2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 1800 0 1 {name=l41 sig_type=std_logic lab=VDD}
N 180 1770 180 1560 {}
N 180 1830 180 1900 {}
C {lab_pin.sym} 140 1800 0 0 {name=l42 sig_type=std_logic lab=tap9}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1800 0 0 {name=MPwlgate3 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1800 0 1 {name=l43 sig_type=std_logic lab=VDD}
N 340 1770 340 1560 {}
N 340 1830 340 1900 {}
C {lab_pin.sym} 300 1800 0 0 {name=l44 sig_type=std_logic lab=CER}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 1680 0 0 {name=MPwlgate4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 1680 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 1800 0 0 {name=MPwlgate5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 1800 0 1 {name=l46 sig_type=std_logic lab=VDD}
N 500 1650 500 1560 {}
N 500 1710 500 1770 {}
N 500 1830 500 1900 {}
C {lab_pin.sym} 460 1680 0 0 {name=l47 sig_type=std_logic lab=WER}
C {lab_pin.sym} 460 1800 0 0 {name=l48 sig_type=std_logic lab=tap7}
C {lab_pin.sym} 500 1740 0 0 {name=l49 sig_type=std_logic lab=wlgate_p}
N 20 1900 560 1900 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2000 0 0 {name=MNwlgate1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2000 0 1 {name=l50 sig_type=std_logic lab=VSS}
N 20 1900 20 1970 {}
C {lab_pin.sym} -20 2000 0 0 {name=l51 sig_type=std_logic lab=tap4}
C {lab_pin.sym} 20 2040 0 0 {name=l52 sig_type=std_logic lab=wlgate_n0}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2080 0 0 {name=MNwlgate2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2080 0 1 {name=l53 sig_type=std_logic lab=VSS}
N 20 2030 20 2050 {}
C {lab_pin.sym} -20 2080 0 0 {name=l54 sig_type=std_logic lab=tap9}
C {lab_pin.sym} 20 2120 0 0 {name=l55 sig_type=std_logic lab=wlgate_n1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2160 0 0 {name=MNwlgate3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2160 0 1 {name=l56 sig_type=std_logic lab=VSS}
N 20 2110 20 2130 {}
C {lab_pin.sym} -20 2160 0 0 {name=l57 sig_type=std_logic lab=CER}
C {lab_pin.sym} 20 2200 0 0 {name=l58 sig_type=std_logic lab=wlgate_n2}
N 20 2190 20 2240 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2290 0 0 {name=MNwlgate4 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2290 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 2290 0 0 {name=MNwlgate5 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 2290 0 1 {name=l60 sig_type=std_logic lab=VSS}
N 20 2240 180 2240 {}
N 180 2240 180 2260 {}
N 20 2240 20 2260 {}
N 20 2320 20 2400 {}
N 180 2320 180 2400 {}
C {lab_pin.sym} -20 2290 0 0 {name=l61 sig_type=std_logic lab=WER}
C {lab_pin.sym} 140 2290 0 0 {name=l62 sig_type=std_logic lab=tap7}
T {WLEN gate: 1.5 um NMOS for the
4-high stack, 2 um PMOS pair
for a quick read close} 620 2060 0 0 0.15 0.15 {}
N 560 1900 640 1900 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1800 0 0 {name=MPwldrv l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 1800 0 1 {name=l63 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2000 0 0 {name=MNwldrv l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 2000 0 1 {name=l64 sig_type=std_logic lab=VSS}
N 720 1770 720 1560 {}
N 720 2030 720 2400 {}
N 720 1830 720 1970 {}
N 680 1800 680 2000 {}
N 640 1900 680 1900 {}
N 720 1900 760 1900 {}
C {lab_pin.sym} 640 1900 0 0 {name=l65 sig_type=std_logic lab=wlenb}
C {lab_pin.sym} 760 1900 0 1 {name=l66 sig_type=std_logic lab=WLEN}
T {16 NAND3 inputs, the dummy row and
58 um, about 55 fF} 640 2420 0 0 0.15 0.15 {}
C {opin.sym} 1500 1900 0 0 {name=p12 lab=WLEN}
N 1420 1900 1500 1900 {}
C {lab_pin.sym} 1420 1900 0 0 {name=l67 sig_type=std_logic lab=WLEN}
N 760 1900 1420 1900 {}
