v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -900 -400 0 0 {name=p1 lab=PA}
C {ipin.sym} -900 -360 0 0 {name=p2 lab=PB}
C {ipin.sym} -900 -320 0 0 {name=p3 lab=WLEN}
C {opin.sym} -900 -280 0 0 {name=p4 lab=WL}
C {iopin.sym} -900 -240 0 0 {name=p5 lab=VDD}
C {iopin.sym} -900 -200 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MPA l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=p7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -200 0 0 {name=p8 sig_type=std_logic lab=PA}
C {lab_pin.sym} 20 -170 0 1 {name=p9 sig_type=std_logic lab=WLB}
C {lab_pin.sym} 20 -200 0 1 {name=p10 sig_type=std_logic lab=VDD}
T {PA and PB only change while WLEN is low} 90 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -200 0 0 {name=MPB l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 -230 0 1 {name=p11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 230 -200 0 0 {name=p12 sig_type=std_logic lab=PB}
C {lab_pin.sym} 270 -170 0 1 {name=p13 sig_type=std_logic lab=WLB}
C {lab_pin.sym} 270 -200 0 1 {name=p14 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -200 0 0 {name=MPE l=0.13u w=1.20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -230 0 1 {name=p15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 -200 0 0 {name=p16 sig_type=std_logic lab=WLEN}
C {lab_pin.sym} 520 -170 0 1 {name=p17 sig_type=std_logic lab=WLB}
C {lab_pin.sym} 520 -200 0 1 {name=p18 sig_type=std_logic lab=VDD}
T {wide, it starts the WL fall when WLEN drops} 590 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNE l=0.13u w=1.50u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=p19 sig_type=std_logic lab=WLB}
C {lab_pin.sym} -20 0 0 0 {name=p20 sig_type=std_logic lab=WLEN}
C {lab_pin.sym} 20 30 0 1 {name=p21 sig_type=std_logic lab=N1}
C {lab_pin.sym} 20 0 0 1 {name=p22 sig_type=std_logic lab=VSS}
T {three-high stack, WLEN last input so next to WLB} 90 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=MNB l=0.13u w=1.50u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=p23 sig_type=std_logic lab=N1}
C {lab_pin.sym} -20 150 0 0 {name=p24 sig_type=std_logic lab=PB}
C {lab_pin.sym} 20 180 0 1 {name=p25 sig_type=std_logic lab=N2}
C {lab_pin.sym} 20 150 0 1 {name=p26 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MNA l=0.13u w=1.50u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=p27 sig_type=std_logic lab=N2}
C {lab_pin.sym} -20 300 0 0 {name=p28 sig_type=std_logic lab=PA}
C {lab_pin.sym} 20 330 0 1 {name=p29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 300 0 1 {name=p30 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 100 0 0 {name=MPD l=0.13u w=3.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 70 0 1 {name=p31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 100 0 0 {name=p32 sig_type=std_logic lab=WLB}
C {lab_pin.sym} 520 130 0 1 {name=p33 sig_type=std_logic lab=WL}
C {lab_pin.sym} 520 100 0 1 {name=p34 sig_type=std_logic lab=VDD}
T {WL rise into 17.5 fF, 32 access gates and 42 um} 590 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 250 0 0 {name=MND l=0.13u w=1.50u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 220 0 1 {name=p35 sig_type=std_logic lab=WL}
C {lab_pin.sym} 480 250 0 0 {name=p36 sig_type=std_logic lab=WLB}
C {lab_pin.sym} 520 280 0 1 {name=p37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 250 0 1 {name=p38 sig_type=std_logic lab=VSS}
T {WL fall, closes the row} 590 230 0 0 0.2 0.2 {}
