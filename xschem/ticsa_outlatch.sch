v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -40 0 0 {name=p1 lab=SA}
N -400 -40 -320 -40 {}
C {lab_pin.sym} -320 -40 0 1 {name=l1 sig_type=std_logic lab=SA}
C {ipin.sym} -400 0 0 0 {name=p2 lab=SAB}
N -400 0 -320 0 {}
C {lab_pin.sym} -320 0 0 1 {name=l2 sig_type=std_logic lab=SAB}
C {ipin.sym} -400 40 0 0 {name=p3 lab=SAE}
N -400 40 -320 40 {}
C {lab_pin.sym} -320 40 0 1 {name=l3 sig_type=std_logic lab=SAE}
C {opin.sym} 1900 0 0 0 {name=p4 lab=DOUT}
N 1820 0 1900 0 {}
C {lab_pin.sym} 1820 0 0 0 {name=l4 sig_type=std_logic lab=DOUT}
C {iopin.sym} -400 -340 0 0 {name=p5 lab=VDD}
N -400 -340 -320 -340 {}
C {lab_pin.sym} -320 -340 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {iopin.sym} -400 340 0 0 {name=p6 lab=VSS}
N -400 340 -320 340 {}
C {lab_pin.sym} -320 340 0 1 {name=l6 sig_type=std_logic lab=VSS}
N -320 -340 1800 -340 {}
N -320 340 1800 340 {}
N -320 -40 -60 -40 {}
N -60 -40 -60 0 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -100 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 100 0 1 {name=l8 sig_type=std_logic lab=VSS}
N 20 -130 20 -340 {}
N 20 130 20 340 {}
N 20 -70 20 70 {}
N -20 -100 -20 100 {}
N -60 0 -20 0 {}
N 20 0 60 0 {}
C {lab_pin.sym} 60 0 0 1 {name=l9 sig_type=std_logic lab=SAN}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -100 0 0 {name=MP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -100 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 100 0 0 {name=MN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 100 0 1 {name=l11 sig_type=std_logic lab=VSS}
N 260 -130 260 -340 {}
N 260 130 260 340 {}
N 260 -70 260 70 {}
N 220 -100 220 100 {}
N 180 0 220 0 {}
N 260 0 300 0 {}
C {lab_pin.sym} 180 0 0 0 {name=l12 sig_type=std_logic lab=SAB}
C {lab_pin.sym} 300 0 0 1 {name=l13 sig_type=std_logic lab=SABN}
T {small load on the
latch node} -60 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -220 0 0 {name=MP3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -220 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -220 0 0 {name=MP4 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 -220 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -100 0 0 {name=MP5 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -100 0 1 {name=l16 sig_type=std_logic lab=VDD}
N 580 -250 580 -340 {}
N 740 -250 740 -340 {}
N 580 -190 580 -160 {}
N 740 -190 740 -160 {}
N 580 -160 740 -160 {}
N 580 -130 580 -160 {}
N 580 -70 580 0 {}
C {lab_pin.sym} 660 -160 0 1 {name=l17 sig_type=std_logic lab=SETY}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 100 0 0 {name=MN3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 100 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 220 0 0 {name=MN4 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 220 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 100 0 0 {name=MN5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 100 0 1 {name=l20 sig_type=std_logic lab=VSS}
N 580 70 580 0 {}
N 740 70 740 0 {}
N 580 130 580 190 {}
C {lab_pin.sym} 580 160 0 0 {name=l21 sig_type=std_logic lab=SETX}
N 580 250 580 340 {}
N 740 130 740 340 {}
N 580 0 800 0 {}
C {lab_pin.sym} 800 0 0 1 {name=l22 sig_type=std_logic lab=QB}
C {lab_pin.sym} 540 -100 0 0 {name=l23 sig_type=std_logic lab=Q}
C {lab_pin.sym} 540 -220 0 0 {name=l24 sig_type=std_logic lab=SABN}
C {lab_pin.sym} 700 -220 0 0 {name=l25 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 700 100 0 0 {name=l26 sig_type=std_logic lab=Q}
C {lab_pin.sym} 540 100 0 0 {name=l27 sig_type=std_logic lab=SABN}
C {lab_pin.sym} 540 220 0 0 {name=l28 sig_type=std_logic lab=SAE}
T {set stack, sets only while SAE is high. Hold
0.5 um, half the set stack. Pull-up off
while setting} 500 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -220 0 0 {name=MP6 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -220 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -220 0 0 {name=MP7 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 -220 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -100 0 0 {name=MP8 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -100 0 1 {name=l31 sig_type=std_logic lab=VDD}
N 980 -250 980 -340 {}
N 1140 -250 1140 -340 {}
N 980 -190 980 -160 {}
N 1140 -190 1140 -160 {}
N 980 -160 1140 -160 {}
N 980 -130 980 -160 {}
N 980 -70 980 0 {}
C {lab_pin.sym} 1060 -160 0 1 {name=l32 sig_type=std_logic lab=RSTY}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 100 0 0 {name=MN6 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 100 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 220 0 0 {name=MN7 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 220 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 100 0 0 {name=MN8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 100 0 1 {name=l35 sig_type=std_logic lab=VSS}
N 980 70 980 0 {}
N 1140 70 1140 0 {}
N 980 130 980 190 {}
C {lab_pin.sym} 980 160 0 0 {name=l36 sig_type=std_logic lab=RSTX}
N 980 250 980 340 {}
N 1140 130 1140 340 {}
N 980 0 1200 0 {}
C {lab_pin.sym} 1200 0 0 1 {name=l37 sig_type=std_logic lab=Q}
C {lab_pin.sym} 940 -100 0 0 {name=l38 sig_type=std_logic lab=QB}
C {lab_pin.sym} 940 -220 0 0 {name=l39 sig_type=std_logic lab=SAN}
C {lab_pin.sym} 1100 -220 0 0 {name=l40 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 1100 100 0 0 {name=l41 sig_type=std_logic lab=QB}
C {lab_pin.sym} 940 100 0 0 {name=l42 sig_type=std_logic lab=SAN}
C {lab_pin.sym} 940 220 0 0 {name=l43 sig_type=std_logic lab=SAE}
T {reset stack, resets only while SAE is high,
as the set half} 900 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 -220 0 0 {name=MP9 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 -220 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 -220 0 0 {name=MP10 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 -220 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 -100 0 0 {name=MP11 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 -100 0 1 {name=l46 sig_type=std_logic lab=VDD}
N 1380 -250 1380 -340 {}
N 1540 -250 1540 -340 {}
N 1380 -190 1380 -160 {}
N 1540 -190 1540 -160 {}
N 1380 -160 1540 -160 {}
N 1380 -130 1380 -160 {}
N 1380 -70 1380 0 {}
C {lab_pin.sym} 1460 -160 0 1 {name=l47 sig_type=std_logic lab=OUTY}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 100 0 0 {name=MN10 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 100 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 220 0 0 {name=MN11 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 220 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 100 0 0 {name=MN9 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 100 0 1 {name=l50 sig_type=std_logic lab=VSS}
N 1380 70 1380 0 {}
N 1540 70 1540 0 {}
N 1380 130 1380 190 {}
C {lab_pin.sym} 1380 160 0 0 {name=l51 sig_type=std_logic lab=OUTX}
N 1380 250 1380 340 {}
N 1540 130 1540 340 {}
N 1380 0 1600 0 {}
C {lab_pin.sym} 1600 0 0 1 {name=l52 sig_type=std_logic lab=DOUT}
C {lab_pin.sym} 1340 -100 0 0 {name=l53 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1340 -220 0 0 {name=l54 sig_type=std_logic lab=SAN}
C {lab_pin.sym} 1500 -220 0 0 {name=l55 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 1500 100 0 0 {name=l56 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1340 100 0 0 {name=l57 sig_type=std_logic lab=SAN}
C {lab_pin.sym} 1340 220 0 0 {name=l58 sig_type=std_logic lab=SAE}
T {drives sg13g2_inv_1 plus 10 fF. The SAN
bypass makes DOUT fall two stages after SA
and cuts the pull-up meanwhile} 1300 360 0 0 0.15 0.15 {}
