v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -900 -400 0 0 {name=p1 lab=A0}
C {ipin.sym} -900 -360 0 0 {name=p2 lab=A1}
C {opin.sym} -900 -320 0 0 {name=p3 lab=P0}
C {opin.sym} -900 -280 0 0 {name=p4 lab=P1}
C {opin.sym} -900 -240 0 0 {name=p5 lab=P2}
C {opin.sym} -900 -200 0 0 {name=p6 lab=P3}
C {iopin.sym} -900 -160 0 0 {name=p7 lab=VDD}
C {iopin.sym} -900 -120 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 -150 0 0 {name=MPI0 l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -480 -180 0 1 {name=p9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -520 -150 0 0 {name=p10 sig_type=std_logic lab=A0}
C {lab_pin.sym} -480 -120 0 1 {name=p11 sig_type=std_logic lab=A0B}
C {lab_pin.sym} -480 -150 0 1 {name=p12 sig_type=std_logic lab=VDD}
T {input inverter, two NAND2 loads, light on the register} -410 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 0 0 0 {name=MNI0 l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -480 -30 0 1 {name=p13 sig_type=std_logic lab=A0B}
C {lab_pin.sym} -520 0 0 0 {name=p14 sig_type=std_logic lab=A0}
C {lab_pin.sym} -480 30 0 1 {name=p15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -480 0 0 1 {name=p16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 200 0 0 {name=MPI1 l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -480 170 0 1 {name=p17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -520 200 0 0 {name=p18 sig_type=std_logic lab=A1}
C {lab_pin.sym} -480 230 0 1 {name=p19 sig_type=std_logic lab=A1B}
C {lab_pin.sym} -480 200 0 1 {name=p20 sig_type=std_logic lab=VDD}
T {as MPI0} -410 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 350 0 0 {name=MNI1 l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -480 320 0 1 {name=p21 sig_type=std_logic lab=A1B}
C {lab_pin.sym} -520 350 0 0 {name=p22 sig_type=std_logic lab=A1}
C {lab_pin.sym} -480 380 0 1 {name=p23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -480 350 0 1 {name=p24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -150 0 0 {name=MPA0 l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -180 0 1 {name=p25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 -150 0 0 {name=p26 sig_type=std_logic lab=A1B}
C {lab_pin.sym} 220 -120 0 1 {name=p27 sig_type=std_logic lab=N0}
C {lab_pin.sym} 220 -150 0 1 {name=p28 sig_type=std_logic lab=VDD}
T {NAND2 pull-up, rise only loads the output inverter} 290 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 -150 0 0 {name=MPB0 l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 470 -180 0 1 {name=p29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 430 -150 0 0 {name=p30 sig_type=std_logic lab=A0B}
C {lab_pin.sym} 470 -120 0 1 {name=p31 sig_type=std_logic lab=N0}
C {lab_pin.sym} 470 -150 0 1 {name=p32 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 50 0 0 {name=MNA0 l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 20 0 1 {name=p33 sig_type=std_logic lab=N0}
C {lab_pin.sym} 180 50 0 0 {name=p34 sig_type=std_logic lab=A1B}
C {lab_pin.sym} 220 80 0 1 {name=p35 sig_type=std_logic lab=S0}
C {lab_pin.sym} 220 50 0 1 {name=p36 sig_type=std_logic lab=VSS}
T {two-high stack, 2x the input inverter NMOS} 290 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MNB0 l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=p37 sig_type=std_logic lab=S0}
C {lab_pin.sym} 180 200 0 0 {name=p38 sig_type=std_logic lab=A0B}
C {lab_pin.sym} 220 230 0 1 {name=p39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 200 0 1 {name=p40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 350 0 0 {name=MPO0 l=0.13u w=2.40u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 470 320 0 1 {name=p41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 430 350 0 0 {name=p42 sig_type=std_logic lab=N0}
C {lab_pin.sym} 470 380 0 1 {name=p43 sig_type=std_logic lab=P0}
C {lab_pin.sym} 470 350 0 1 {name=p44 sig_type=std_logic lab=VDD}
T {drives 4 NAND3 inputs and 58 um of wire, about 25 fF} 540 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 500 0 0 {name=MNO0 l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 470 0 1 {name=p45 sig_type=std_logic lab=P0}
C {lab_pin.sym} 430 500 0 0 {name=p46 sig_type=std_logic lab=N0}
C {lab_pin.sym} 470 530 0 1 {name=p47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 470 500 0 1 {name=p48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -150 0 0 {name=MPA1 l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -180 0 1 {name=p49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 -150 0 0 {name=p50 sig_type=std_logic lab=A1B}
C {lab_pin.sym} 920 -120 0 1 {name=p51 sig_type=std_logic lab=N1}
C {lab_pin.sym} 920 -150 0 1 {name=p52 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1150 -150 0 0 {name=MPB1 l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1170 -180 0 1 {name=p53 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1130 -150 0 0 {name=p54 sig_type=std_logic lab=A0}
C {lab_pin.sym} 1170 -120 0 1 {name=p55 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1170 -150 0 1 {name=p56 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 50 0 0 {name=MNA1 l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 20 0 1 {name=p57 sig_type=std_logic lab=N1}
C {lab_pin.sym} 880 50 0 0 {name=p58 sig_type=std_logic lab=A1B}
C {lab_pin.sym} 920 80 0 1 {name=p59 sig_type=std_logic lab=S1}
C {lab_pin.sym} 920 50 0 1 {name=p60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=MNB1 l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=p61 sig_type=std_logic lab=S1}
C {lab_pin.sym} 880 200 0 0 {name=p62 sig_type=std_logic lab=A0}
C {lab_pin.sym} 920 230 0 1 {name=p63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 200 0 1 {name=p64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1150 350 0 0 {name=MPO1 l=0.13u w=2.40u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1170 320 0 1 {name=p65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1130 350 0 0 {name=p66 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1170 380 0 1 {name=p67 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1170 350 0 1 {name=p68 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 500 0 0 {name=MNO1 l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1170 470 0 1 {name=p69 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1130 500 0 0 {name=p70 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1170 530 0 1 {name=p71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1170 500 0 1 {name=p72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -150 0 0 {name=MPA2 l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -180 0 1 {name=p73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 -150 0 0 {name=p74 sig_type=std_logic lab=A1}
C {lab_pin.sym} 1620 -120 0 1 {name=p75 sig_type=std_logic lab=N2}
C {lab_pin.sym} 1620 -150 0 1 {name=p76 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1850 -150 0 0 {name=MPB2 l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1870 -180 0 1 {name=p77 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1830 -150 0 0 {name=p78 sig_type=std_logic lab=A0B}
C {lab_pin.sym} 1870 -120 0 1 {name=p79 sig_type=std_logic lab=N2}
C {lab_pin.sym} 1870 -150 0 1 {name=p80 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 50 0 0 {name=MNA2 l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 20 0 1 {name=p81 sig_type=std_logic lab=N2}
C {lab_pin.sym} 1580 50 0 0 {name=p82 sig_type=std_logic lab=A1}
C {lab_pin.sym} 1620 80 0 1 {name=p83 sig_type=std_logic lab=S2}
C {lab_pin.sym} 1620 50 0 1 {name=p84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=MNB2 l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 170 0 1 {name=p85 sig_type=std_logic lab=S2}
C {lab_pin.sym} 1580 200 0 0 {name=p86 sig_type=std_logic lab=A0B}
C {lab_pin.sym} 1620 230 0 1 {name=p87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 200 0 1 {name=p88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1850 350 0 0 {name=MPO2 l=0.13u w=2.40u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1870 320 0 1 {name=p89 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1830 350 0 0 {name=p90 sig_type=std_logic lab=N2}
C {lab_pin.sym} 1870 380 0 1 {name=p91 sig_type=std_logic lab=P2}
C {lab_pin.sym} 1870 350 0 1 {name=p92 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1850 500 0 0 {name=MNO2 l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1870 470 0 1 {name=p93 sig_type=std_logic lab=P2}
C {lab_pin.sym} 1830 500 0 0 {name=p94 sig_type=std_logic lab=N2}
C {lab_pin.sym} 1870 530 0 1 {name=p95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1870 500 0 1 {name=p96 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -150 0 0 {name=MPA3 l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -180 0 1 {name=p97 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2280 -150 0 0 {name=p98 sig_type=std_logic lab=A1}
C {lab_pin.sym} 2320 -120 0 1 {name=p99 sig_type=std_logic lab=N3}
C {lab_pin.sym} 2320 -150 0 1 {name=p100 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2550 -150 0 0 {name=MPB3 l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2570 -180 0 1 {name=p101 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2530 -150 0 0 {name=p102 sig_type=std_logic lab=A0}
C {lab_pin.sym} 2570 -120 0 1 {name=p103 sig_type=std_logic lab=N3}
C {lab_pin.sym} 2570 -150 0 1 {name=p104 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 50 0 0 {name=MNA3 l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 20 0 1 {name=p105 sig_type=std_logic lab=N3}
C {lab_pin.sym} 2280 50 0 0 {name=p106 sig_type=std_logic lab=A1}
C {lab_pin.sym} 2320 80 0 1 {name=p107 sig_type=std_logic lab=S3}
C {lab_pin.sym} 2320 50 0 1 {name=p108 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 200 0 0 {name=MNB3 l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 170 0 1 {name=p109 sig_type=std_logic lab=S3}
C {lab_pin.sym} 2280 200 0 0 {name=p110 sig_type=std_logic lab=A0}
C {lab_pin.sym} 2320 230 0 1 {name=p111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2320 200 0 1 {name=p112 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2550 350 0 0 {name=MPO3 l=0.13u w=2.40u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2570 320 0 1 {name=p113 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2530 350 0 0 {name=p114 sig_type=std_logic lab=N3}
C {lab_pin.sym} 2570 380 0 1 {name=p115 sig_type=std_logic lab=P3}
C {lab_pin.sym} 2570 350 0 1 {name=p116 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2550 500 0 0 {name=MNO3 l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2570 470 0 1 {name=p117 sig_type=std_logic lab=P3}
C {lab_pin.sym} 2530 500 0 0 {name=p118 sig_type=std_logic lab=N3}
C {lab_pin.sym} 2570 530 0 1 {name=p119 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2570 500 0 1 {name=p120 sig_type=std_logic lab=VSS}
