v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -480 0 0 0 {name=p1 lab=CLK}
N -480 0 -400 0 {}
C {lab_pin.sym} -400 0 0 1 {name=l1 sig_type=std_logic lab=CLK}
C {ipin.sym} -480 480 0 0 {name=p2 lab=rel}
N -480 480 -400 480 {}
C {lab_pin.sym} -400 480 0 1 {name=l2 sig_type=std_logic lab=rel}
C {iopin.sym} -480 -340 0 0 {name=p3 lab=VDD}
N -480 -340 -400 -340 {}
C {lab_pin.sym} -400 -340 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {iopin.sym} -480 340 0 0 {name=p4 lab=VSS}
N -480 340 -400 340 {}
C {lab_pin.sym} -400 340 0 1 {name=l4 sig_type=std_logic lab=VSS}
N -400 -340 1960 -340 {}
N -400 340 1960 340 {}
N -400 0 -60 0 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MPclkd1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -100 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MNclkd1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 100 0 1 {name=l6 sig_type=std_logic lab=VSS}
N 20 -130 20 -340 {}
N 20 130 20 340 {}
N 20 -70 20 70 {}
N -20 -100 -20 100 {}
N -60 0 -20 0 {}
N 20 0 60 0 {}
C {lab_pin.sym} -60 0 0 0 {name=l7 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 60 0 0 1 {name=l8 sig_type=std_logic lab=clkd1}
T {set-pulse delay, light load on CLK} -60 360 0 0 0.15 0.15 {}
N 60 0 140 0 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=MPclkd2 l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -100 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MNclkd2 l=0.25u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 100 0 1 {name=l10 sig_type=std_logic lab=VSS}
N 220 -130 220 -340 {}
N 220 130 220 340 {}
N 220 -70 220 70 {}
N 180 -100 180 100 {}
N 140 0 180 0 {}
N 220 0 260 0 {}
C {lab_pin.sym} 140 0 0 0 {name=l11 sig_type=std_logic lab=clkd1}
C {lab_pin.sym} 260 0 0 1 {name=l12 sig_type=std_logic lab=clkd2}
N 260 0 340 0 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=MPclkd3 l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -100 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=MNclkd3 l=0.25u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 100 0 1 {name=l14 sig_type=std_logic lab=VSS}
N 420 -130 420 -340 {}
N 420 130 420 340 {}
N 420 -70 420 70 {}
N 380 -100 380 100 {}
N 340 0 380 0 {}
N 420 0 460 0 {}
C {lab_pin.sym} 340 0 0 0 {name=l15 sig_type=std_logic lab=clkd2}
C {lab_pin.sym} 460 0 0 1 {name=l16 sig_type=std_logic lab=clkd3}
N 460 0 540 0 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=MPclkd4 l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -100 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MNclkd4 l=0.25u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 100 0 1 {name=l18 sig_type=std_logic lab=VSS}
N 620 -130 620 -340 {}
N 620 130 620 340 {}
N 620 -70 620 70 {}
N 580 -100 580 100 {}
N 540 0 580 0 {}
N 620 0 660 0 {}
C {lab_pin.sym} 540 0 0 0 {name=l19 sig_type=std_logic lab=clkd3}
C {lab_pin.sym} 660 0 0 1 {name=l20 sig_type=std_logic lab=clkd4}
N 660 0 740 0 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -100 0 0 {name=MPclkd5 l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -100 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=MNclkd5 l=0.25u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 100 0 1 {name=l22 sig_type=std_logic lab=VSS}
N 820 -130 820 -340 {}
N 820 130 820 340 {}
N 820 -70 820 70 {}
N 780 -100 780 100 {}
N 740 0 780 0 {}
N 820 0 860 0 {}
C {lab_pin.sym} 740 0 0 0 {name=l23 sig_type=std_logic lab=clkd4}
C {lab_pin.sym} 860 0 0 1 {name=l24 sig_type=std_logic lab=clkd5}
T {L 0.25 stretches the set pulse, about
0.3 ns at tt} 140 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -220 0 0 {name=MPset1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -220 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -100 0 0 {name=MPset2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -100 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -100 0 0 {name=MPset3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -100 0 1 {name=l27 sig_type=std_logic lab=VDD}
N 1120 -250 1120 -340 {}
N 1120 -190 1120 -160 {}
N 1120 -160 1280 -160 {}
N 1120 -130 1120 -160 {}
N 1280 -130 1280 -160 {}
N 1120 -70 1120 0 {}
N 1280 -70 1280 0 {}
C {lab_pin.sym} 1200 -160 0 1 {name=l28 sig_type=std_logic lab=setgate_p}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 100 0 0 {name=MNset2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 100 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 220 0 0 {name=MNset3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 220 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 100 0 0 {name=MNset1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 100 0 1 {name=l31 sig_type=std_logic lab=VSS}
N 1120 70 1120 0 {}
N 1280 70 1280 0 {}
N 1120 130 1120 190 {}
C {lab_pin.sym} 1120 160 0 0 {name=l32 sig_type=std_logic lab=setgate_n}
N 1120 250 1120 340 {}
N 1280 130 1280 340 {}
N 1120 0 1340 0 {}
C {lab_pin.sym} 1340 0 0 1 {name=l33 sig_type=std_logic lab=gob}
C {lab_pin.sym} 1080 -220 0 0 {name=l34 sig_type=std_logic lab=go}
C {lab_pin.sym} 1080 -100 0 0 {name=l35 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1240 -100 0 0 {name=l36 sig_type=std_logic lab=clkd5}
C {lab_pin.sym} 1240 100 0 0 {name=l37 sig_type=std_logic lab=go}
C {lab_pin.sym} 1080 100 0 0 {name=l38 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1080 220 0 0 {name=l39 sig_type=std_logic lab=clkd5}
T {AOI21 set half, 1 um stack pulls gob low
well inside the pulse} 1040 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -220 0 0 {name=MPrst1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -220 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -100 0 0 {name=MPrst2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -100 0 1 {name=l41 sig_type=std_logic lab=VDD}
N 1520 -250 1520 -340 {}
N 1520 -190 1520 -130 {}
C {lab_pin.sym} 1520 -160 0 0 {name=l42 sig_type=std_logic lab=rstgate_p}
N 1520 -70 1520 0 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 100 0 0 {name=MNrst1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 100 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 100 0 0 {name=MNrst2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 100 0 1 {name=l44 sig_type=std_logic lab=VSS}
N 1520 70 1520 0 {}
N 1680 70 1680 0 {}
N 1520 130 1520 340 {}
N 1680 130 1680 340 {}
N 1520 0 1740 0 {}
C {lab_pin.sym} 1740 0 0 1 {name=l45 sig_type=std_logic lab=go}
C {lab_pin.sym} 1480 -220 0 0 {name=l46 sig_type=std_logic lab=rel}
C {lab_pin.sym} 1480 -100 0 0 {name=l47 sig_type=std_logic lab=gob}
C {lab_pin.sym} 1480 100 0 0 {name=l48 sig_type=std_logic lab=rel}
C {lab_pin.sym} 1640 100 0 0 {name=l49 sig_type=std_logic lab=gob}
T {NOR2 reset half, reset dominates} 1440 360 0 0 0.15 0.15 {}
N 1340 0 1340 -160 {}
N 1340 -160 1440 -160 {}
N 1440 -160 1440 -100 {}
N 1440 -100 1480 -100 {}
C {opin.sym} 1980 0 0 0 {name=p5 lab=go}
N 1900 0 1980 0 {}
C {lab_pin.sym} 1900 0 0 0 {name=l50 sig_type=std_logic lab=go}
C {opin.sym} 1980 -200 0 0 {name=p6 lab=gob}
N 1900 -200 1980 -200 {}
C {lab_pin.sym} 1900 -200 0 0 {name=l51 sig_type=std_logic lab=gob}
N 1740 0 1900 0 {}
N 1340 -160 1340 -200 {}
N 1340 -200 1900 -200 {}
