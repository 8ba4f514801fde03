v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -900 -400 0 0 {name=p1 lab=BL}
C {iopin.sym} -900 -360 0 0 {name=p2 lab=BLB}
C {ipin.sym} -900 -320 0 0 {name=p3 lab=WL}
C {iopin.sym} -900 -280 0 0 {name=p4 lab=VDD}
C {iopin.sym} -900 -240 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 0 0 0 {name=MAL l=0.13u w=0.20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -30 0 1 {name=p6 sig_type=std_logic lab=BL}
C {lab_pin.sym} -320 0 0 0 {name=p7 sig_type=std_logic lab=WL}
C {lab_pin.sym} -280 30 0 1 {name=p8 sig_type=std_logic lab=Q}
C {lab_pin.sym} -280 0 0 1 {name=p9 sig_type=std_logic lab=VSS}
T {access, pull-down 1.5x wider keeps Q low on a read} -210 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=MPL l=0.20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -180 0 1 {name=p10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -150 0 0 {name=p11 sig_type=std_logic lab=QB}
C {lab_pin.sym} 20 -120 0 1 {name=p12 sig_type=std_logic lab=Q}
C {lab_pin.sym} 20 -150 0 1 {name=p13 sig_type=std_logic lab=VDD}
T {L 0.20u: 23.5 uA against 57.5 uA access at sf -40 C, ratio 0.41} 90 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=MNL l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=p14 sig_type=std_logic lab=Q}
C {lab_pin.sym} -20 150 0 0 {name=p15 sig_type=std_logic lab=QB}
C {lab_pin.sym} 20 180 0 1 {name=p16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 150 0 1 {name=p17 sig_type=std_logic lab=VSS}
T {pull-down, beta ratio 1.5 to access} 90 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -150 0 0 {name=MPR l=0.20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -180 0 1 {name=p18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 -150 0 0 {name=p19 sig_type=std_logic lab=Q}
C {lab_pin.sym} 520 -120 0 1 {name=p20 sig_type=std_logic lab=QB}
C {lab_pin.sym} 520 -150 0 1 {name=p21 sig_type=std_logic lab=VDD}
T {as MPL} 590 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 150 0 0 {name=MNR l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 120 0 1 {name=p22 sig_type=std_logic lab=QB}
C {lab_pin.sym} 480 150 0 0 {name=p23 sig_type=std_logic lab=Q}
C {lab_pin.sym} 520 180 0 1 {name=p24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 150 0 1 {name=p25 sig_type=std_logic lab=VSS}
T {as MNL} 590 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MAR l=0.13u w=0.20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=p26 sig_type=std_logic lab=BLB}
C {lab_pin.sym} 780 0 0 0 {name=p27 sig_type=std_logic lab=WL}
C {lab_pin.sym} 820 30 0 1 {name=p28 sig_type=std_logic lab=QB}
C {lab_pin.sym} 820 0 0 1 {name=p29 sig_type=std_logic lab=VSS}
T {as MAL} 890 -20 0 0 0.2 0.2 {}
