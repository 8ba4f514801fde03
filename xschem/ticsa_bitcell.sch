v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=BL}
N -600 -400 -520 -400 {}
C {lab_pin.sym} -520 -400 0 1 {name=l1 sig_type=std_logic lab=BL}
C {ipin.sym} -600 0 0 0 {name=p2 lab=WL}
N -600 0 -520 0 {}
C {lab_pin.sym} -520 0 0 1 {name=l2 sig_type=std_logic lab=WL}
C {iopin.sym} 900 -400 0 0 {name=p3 lab=BLB}
N 820 -400 900 -400 {}
C {lab_pin.sym} 820 -400 0 0 {name=l3 sig_type=std_logic lab=BLB}
C {iopin.sym} -600 -300 0 0 {name=p4 lab=VDD}
N -600 -300 -520 -300 {}
C {lab_pin.sym} -520 -300 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {iopin.sym} -600 360 0 0 {name=p5 lab=VSS}
N -600 360 -520 360 {}
C {lab_pin.sym} -520 360 0 1 {name=l5 sig_type=std_logic lab=VSS}
N -520 -300 820 -300 {}
N -520 360 820 360 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 0 0 0 {name=MAL l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 0 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=MPL l=0.2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -150 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=MNL l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 150 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -150 0 0 {name=MPR l=0.2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -150 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 150 0 0 {name=MNR l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 150 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MAR l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 0 0 1 {name=l11 sig_type=std_logic lab=VSS}
N -520 0 -220 0 {}
C {lab_pin.sym} 580 0 0 0 {name=l12 sig_type=std_logic lab=WL}
N -180 -30 -180 -400 {}
N -180 -400 -520 -400 {}
N 620 -30 620 -400 {}
N 620 -400 820 -400 {}
N 20 -180 20 -300 {}
N 420 -180 420 -300 {}
N 20 180 20 360 {}
N 420 180 420 360 {}
N 20 -120 20 120 {}
N 420 -120 420 120 {}
N -20 -150 -20 150 {}
N 380 -150 380 150 {}
N -180 30 20 30 {}
N 620 30 420 30 {}
N 20 -40 380 -40 {}
N 420 60 460 60 {}
N 460 60 460 260 {}
N 460 260 -60 260 {}
N -60 260 -60 60 {}
N -60 60 -20 60 {}
C {lab_pin.sym} 20 0 0 1 {name=l13 sig_type=std_logic lab=Q}
C {lab_pin.sym} 420 0 0 1 {name=l14 sig_type=std_logic lab=QB}
T {access, pull-down
1.5x wider keeps Q
low on a read} -260 60 0 0 0.15 0.15 {}
T {L 0.20u: 23.5 uA against
57.5 uA access at sf -40
C, ratio 0.41} -100 -290 0 0 0.15 0.15 {}
T {pull-down, beta
ratio 1.5 to
access} 80 180 0 0 0.15 0.15 {}
T {as MPL} 480 -260 0 0 0.15 0.15 {}
T {as MNL} 480 180 0 0 0.15 0.15 {}
T {as MAL} 660 40 0 0 0.15 0.15 {}
