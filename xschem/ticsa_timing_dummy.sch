v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -280 -40 0 0 {name=p1 lab=WLEN}
N -280 -40 -200 -40 {}
C {lab_pin.sym} -200 -40 0 1 {name=l1 sig_type=std_logic lab=WLEN}
C {ipin.sym} -280 0 0 0 {name=p2 lab=web}
N -280 0 -200 0 {}
C {lab_pin.sym} -200 0 0 1 {name=l2 sig_type=std_logic lab=web}
C {ipin.sym} -280 40 0 0 {name=p3 lab=CER}
N -280 40 -200 40 {}
C {lab_pin.sym} -200 40 0 1 {name=l3 sig_type=std_logic lab=CER}
C {ipin.sym} -280 900 0 0 {name=p4 lab=gob}
N -280 900 -200 900 {}
C {lab_pin.sym} -200 900 0 1 {name=l4 sig_type=std_logic lab=gob}
C {iopin.sym} -280 -260 0 0 {name=p5 lab=VDD}
N -280 -260 -200 -260 {}
C {lab_pin.sym} -200 -260 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {iopin.sym} -280 420 0 0 {name=p6 lab=VSS}
N -280 420 -200 420 {}
C {lab_pin.sym} -200 420 0 1 {name=l6 sig_type=std_logic lab=VSS}
N -200 -260 2300 -260 {}
N -200 420 2300 420 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MPdwl1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -100 0 1 {name=l7 sig_type=std_logic lab=VDD}
N 20 -130 20 -260 {}
N 20 -70 20 0 {}
C {lab_pin.sym} -20 -100 0 0 {name=l8 sig_type=std_logic lab=WLEN}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -100 0 0 {name=MPdwl2 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -100 0 1 {name=l9 sig_type=std_logic lab=VDD}
N 180 -130 180 -260 {}
N 180 -70 180 0 {}
C {lab_pin.sym} 140 -100 0 0 {name=l10 sig_type=std_logic lab=web}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -100 0 0 {name=MPdwl3 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -100 0 1 {name=l11 sig_type=std_logic lab=VDD}
N 340 -130 340 -260 {}
N 340 -70 340 0 {}
C {lab_pin.sym} 300 -100 0 0 {name=l12 sig_type=std_logic lab=CER}
N 20 0 380 0 {}
C {lab_pin.sym} 380 0 0 1 {name=l13 sig_type=std_logic lab=dwlb}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MNdwl1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 100 0 1 {name=l14 sig_type=std_logic lab=VSS}
N 20 0 20 70 {}
C {lab_pin.sym} -20 100 0 0 {name=l15 sig_type=std_logic lab=WLEN}
N 20 130 20 150 {}
C {lab_pin.sym} 20 140 0 0 {name=l16 sig_type=std_logic lab=dwl_n0}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 180 0 0 {name=MNdwl2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 180 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 180 0 0 {name=l18 sig_type=std_logic lab=web}
N 20 210 20 230 {}
C {lab_pin.sym} 20 220 0 0 {name=l19 sig_type=std_logic lab=dwl_n1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MNdwl3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 260 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 260 0 0 {name=l21 sig_type=std_logic lab=CER}
N 20 290 20 420 {}
T {copy of the row NAND3 with WLEN on top, fires in reads only} -60 440 0 0 0.15 0.15 {}
N 380 0 540 0 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=MPdwldrv l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -100 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MNdwldrv l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 100 0 1 {name=l23 sig_type=std_logic lab=VSS}
N 620 -130 620 -260 {}
N 620 130 620 420 {}
N 620 -70 620 70 {}
N 580 -100 580 100 {}
N 540 0 580 0 {}
N 620 0 660 0 {}
C {lab_pin.sym} 540 0 0 0 {name=l24 sig_type=std_logic lab=dwlb}
C {lab_pin.sym} 660 0 0 1 {name=l25 sig_type=std_logic lab=dwl}
T {copy of the wordline driver} 540 440 0 0 0.15 0.15 {}
N 660 0 1100 0 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 150 0 0 {name=MNdwlload0 l=0.13u w=3.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 150 0 1 {name=l26 sig_type=std_logic lab=VSS}
N 820 120 820 60 {}
C {lab_pin.sym} 820 120 0 1 {name=l27 sig_type=std_logic lab=VSS}
N 820 180 820 420 {}
C {lab_pin.sym} 780 150 0 0 {name=l28 sig_type=std_logic lab=dwl}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 150 0 0 {name=MNdwlload1 l=0.13u w=3.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 150 0 1 {name=l29 sig_type=std_logic lab=VSS}
N 980 120 980 60 {}
C {lab_pin.sym} 980 120 0 1 {name=l30 sig_type=std_logic lab=VSS}
N 980 180 980 420 {}
C {lab_pin.sym} 940 150 0 0 {name=l31 sig_type=std_logic lab=dwl}
C {capa.sym} 1100 150 0 0 {name=Cdwl m=1 value=14.75f}
N 1100 120 1100 0 {}
N 1100 180 1100 420 {}
T {one row of access gates
lumped, 32 x 0.20/0.13, and the
wordline wire of 16 extracted cells} 760 250 0 0 0.15 0.15 {}
N 1100 0 1240 0 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -100 0 0 {name=MPdwlsense l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -100 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 100 0 0 {name=MNdwlsense l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 100 0 1 {name=l33 sig_type=std_logic lab=VSS}
N 1320 -130 1320 -260 {}
N 1320 130 1320 420 {}
N 1320 -70 1320 70 {}
N 1280 -100 1280 100 {}
N 1240 0 1280 0 {}
N 1320 0 1360 0 {}
C {lab_pin.sym} 1240 0 0 0 {name=l34 sig_type=std_logic lab=dwl}
C {lab_pin.sym} 1360 0 0 1 {name=l35 sig_type=std_logic lab=dwlx}
T {trip a little below half supply,
dummy row mostly low} 1240 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 680 0 0 {name=MParmset1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 680 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 800 0 0 {name=MParmset2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 800 0 1 {name=l37 sig_type=std_logic lab=VDD}
N 1520 650 1520 560 {}
N 1520 710 1520 770 {}
C {lab_pin.sym} 1520 740 0 0 {name=l38 sig_type=std_logic lab=armset_p}
N 1520 830 1520 900 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1000 0 0 {name=MNarmset1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1000 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 1000 0 0 {name=MNarmset2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 1000 0 1 {name=l40 sig_type=std_logic lab=VSS}
N 1520 970 1520 900 {}
N 1680 970 1680 900 {}
N 1520 1030 1520 1160 {}
N 1680 1030 1680 1160 {}
N 1520 900 1740 900 {}
C {lab_pin.sym} 1740 900 0 1 {name=l41 sig_type=std_logic lab=armb}
C {lab_pin.sym} 1480 680 0 0 {name=l42 sig_type=std_logic lab=dwl}
C {lab_pin.sym} 1480 800 0 0 {name=l43 sig_type=std_logic lab=arm}
C {lab_pin.sym} 1480 1000 0 0 {name=l44 sig_type=std_logic lab=dwl}
C {lab_pin.sym} 1640 1000 0 0 {name=l45 sig_type=std_logic lab=arm}
T {arm latch, set while the dummy row is high} 1440 1180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 680 0 0 {name=MParmclr1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 680 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 800 0 0 {name=MParmclr2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 800 0 1 {name=l47 sig_type=std_logic lab=VDD}
N 1920 650 1920 560 {}
N 1920 710 1920 770 {}
C {lab_pin.sym} 1920 740 0 0 {name=l48 sig_type=std_logic lab=armclear_p}
N 1920 830 1920 900 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 1000 0 0 {name=MNarmclr1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 1000 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2060 1000 0 0 {name=MNarmclr2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 1000 0 1 {name=l50 sig_type=std_logic lab=VSS}
N 1920 970 1920 900 {}
N 2080 970 2080 900 {}
N 1920 1030 1920 1160 {}
N 2080 1030 2080 1160 {}
N 1920 900 2140 900 {}
C {lab_pin.sym} 2140 900 0 1 {name=l51 sig_type=std_logic lab=arm}
C {lab_pin.sym} 1880 680 0 0 {name=l52 sig_type=std_logic lab=armb}
C {lab_pin.sym} 1880 800 0 0 {name=l53 sig_type=std_logic lab=gob}
C {lab_pin.sym} 1880 1000 0 0 {name=l54 sig_type=std_logic lab=armb}
C {lab_pin.sym} 2040 1000 0 0 {name=l55 sig_type=std_logic lab=gob}
T {arm latch, cleared when the one-shot resets} 1840 1180 0 0 0.15 0.15 {}
N 1300 560 2300 560 {}
C {lab_pin.sym} 1300 560 0 0 {name=l56 sig_type=std_logic lab=VDD}
N 1300 1160 2300 1160 {}
C {lab_pin.sym} 1300 1160 0 0 {name=l57 sig_type=std_logic lab=VSS}
C {opin.sym} 2500 0 0 0 {name=p7 lab=dwlx}
N 2420 0 2500 0 {}
C {lab_pin.sym} 2420 0 0 0 {name=l58 sig_type=std_logic lab=dwlx}
C {opin.sym} 2500 700 0 0 {name=p8 lab=arm}
N 2420 700 2500 700 {}
C {lab_pin.sym} 2420 700 0 0 {name=l59 sig_type=std_logic lab=arm}
N 1360 0 2420 0 {}
N 2140 900 2200 900 {}
N 2200 900 2200 700 {}
N 2200 700 2420 700 {}
