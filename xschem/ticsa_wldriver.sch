v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -40 0 0 {name=p1 lab=PA}
N -400 -40 -320 -40 {}
C {lab_pin.sym} -320 -40 0 1 {name=l1 sig_type=std_logic lab=PA}
C {ipin.sym} -400 0 0 0 {name=p2 lab=PB}
N -400 0 -320 0 {}
C {lab_pin.sym} -320 0 0 1 {name=l2 sig_type=std_logic lab=PB}
C {ipin.sym} -400 40 0 0 {name=p3 lab=WLEN}
N -400 40 -320 40 {}
C {lab_pin.sym} -320 40 0 1 {name=l3 sig_type=std_logic lab=WLEN}
C {opin.sym} 1100 0 0 0 {name=p4 lab=WL}
N 1020 0 1100 0 {}
C {lab_pin.sym} 1020 0 0 0 {name=l4 sig_type=std_logic lab=WL}
C {iopin.sym} -400 -260 0 0 {name=p5 lab=VDD}
N -400 -260 -320 -260 {}
C {lab_pin.sym} -320 -260 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {iopin.sym} -400 420 0 0 {name=p6 lab=VSS}
N -400 420 -320 420 {}
C {lab_pin.sym} -320 420 0 1 {name=l6 sig_type=std_logic lab=VSS}
N -320 -260 1000 -260 {}
N -320 420 1000 420 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MPE l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -100 0 1 {name=l7 sig_type=std_logic lab=VDD}
N 20 -130 20 -260 {}
N 20 -70 20 0 {}
C {lab_pin.sym} -20 -100 0 0 {name=l8 sig_type=std_logic lab=WLEN}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -100 0 0 {name=MPB l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -100 0 1 {name=l9 sig_type=std_logic lab=VDD}
N 180 -130 180 -260 {}
N 180 -70 180 0 {}
C {lab_pin.sym} 140 -100 0 0 {name=l10 sig_type=std_logic lab=PB}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -100 0 0 {name=MPA l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -100 0 1 {name=l11 sig_type=std_logic lab=VDD}
N 340 -130 340 -260 {}
N 340 -70 340 0 {}
C {lab_pin.sym} 300 -100 0 0 {name=l12 sig_type=std_logic lab=PA}
N 20 0 380 0 {}
C {lab_pin.sym} 380 0 0 1 {name=l13 sig_type=std_logic lab=WLB}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MNE l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 100 0 1 {name=l14 sig_type=std_logic lab=VSS}
N 20 0 20 70 {}
C {lab_pin.sym} -20 100 0 0 {name=l15 sig_type=std_logic lab=WLEN}
N 20 130 20 150 {}
C {lab_pin.sym} 20 140 0 0 {name=l16 sig_type=std_logic lab=N1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 180 0 0 {name=MNB l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 180 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 180 0 0 {name=l18 sig_type=std_logic lab=PB}
N 20 210 20 230 {}
C {lab_pin.sym} 20 220 0 0 {name=l19 sig_type=std_logic lab=N2}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MNA l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 260 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 260 0 0 {name=l21 sig_type=std_logic lab=PA}
N 20 290 20 420 {}
N 380 0 640 0 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -100 0 0 {name=MPD l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -100 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 100 0 0 {name=MND l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 100 0 1 {name=l23 sig_type=std_logic lab=VSS}
N 720 -130 720 -260 {}
N 720 130 720 420 {}
N 720 -70 720 70 {}
N 680 -100 680 100 {}
N 640 0 680 0 {}
N 720 0 760 0 {}
C {lab_pin.sym} 640 0 0 0 {name=l24 sig_type=std_logic lab=WLB}
C {lab_pin.sym} 760 0 0 1 {name=l25 sig_type=std_logic lab=WL}
T {three-high stack, WLEN last input so next to WLB.
PA and PB only change while WLEN is low, MPE is
wide so it starts the WL fall when WLEN drops} -60 440 0 0 0.15 0.15 {}
T {WL rise into 17.5 fF, 32
access gates and 42 um.
WL fall closes the row} 640 440 0 0 0.15 0.15 {}
