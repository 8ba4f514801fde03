v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=DIN}
N -400 0 -320 0 {}
C {lab_pin.sym} -320 0 0 1 {name=l1 sig_type=std_logic lab=DIN}
C {ipin.sym} -400 400 0 0 {name=p2 lab=WDE}
N -400 400 -320 400 {}
C {lab_pin.sym} -320 400 0 1 {name=l2 sig_type=std_logic lab=WDE}
C {iopin.sym} 1100 -160 0 0 {name=p3 lab=DL}
N 1020 -160 1100 -160 {}
C {lab_pin.sym} 1020 -160 0 0 {name=l3 sig_type=std_logic lab=DL}
C {iopin.sym} 1100 30 0 0 {name=p4 lab=DLB}
N 1020 30 1100 30 {}
C {lab_pin.sym} 1020 30 0 0 {name=l4 sig_type=std_logic lab=DLB}
C {iopin.sym} -400 -260 0 0 {name=p5 lab=VDD}
N -400 -260 -320 -260 {}
C {lab_pin.sym} -320 -260 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {iopin.sym} -400 260 0 0 {name=p6 lab=VSS}
N -400 260 -320 260 {}
C {lab_pin.sym} -320 260 0 1 {name=l6 sig_type=std_logic lab=VSS}
N -320 -260 900 -260 {}
N -320 260 900 260 {}
N -320 0 -60 0 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -100 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MN1 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 100 0 1 {name=l8 sig_type=std_logic lab=VSS}
N 20 -130 20 -260 {}
N 20 130 20 260 {}
N 20 -70 20 70 {}
N -20 -100 -20 100 {}
N -60 0 -20 0 {}
N 20 0 60 0 {}
C {lab_pin.sym} -60 0 0 0 {name=l9 sig_type=std_logic lab=DIN}
C {lab_pin.sym} 60 0 0 1 {name=l10 sig_type=std_logic lab=DINB}
N 60 0 240 0 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=MP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -100 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=MN2 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 100 0 1 {name=l12 sig_type=std_logic lab=VSS}
N 320 -130 320 -260 {}
N 320 130 320 260 {}
N 320 -70 320 70 {}
N 280 -100 280 100 {}
N 240 0 280 0 {}
N 320 0 360 0 {}
C {lab_pin.sym} 240 0 0 0 {name=l13 sig_type=std_logic lab=DINB}
C {lab_pin.sym} 360 0 0 1 {name=l14 sig_type=std_logic lab=DTRUE}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -60 0 0 {name=MW1 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -60 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 100 0 0 {name=MW2 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 100 0 1 {name=l16 sig_type=std_logic lab=VSS}
N 360 0 620 0 {}
N 620 0 620 -30 {}
N 620 -90 620 -160 {}
N 620 -160 1020 -160 {}
N 150 0 150 200 {}
N 150 200 840 200 {}
N 840 200 840 130 {}
N 840 70 840 30 {}
N 840 30 1020 30 {}
N -320 400 480 400 {}
N 480 400 480 -60 {}
N 480 -60 580 -60 {}
C {lab_pin.sym} 800 100 0 0 {name=l17 sig_type=std_logic lab=WDE}
T {MN1 sinks the write
current of DLB, MP1 only
sets levels as DL is
precharged} -60 300 0 0 0.15 0.15 {}
T {as MN1 and
MP1, for DL} 240 300 0 0 0.15 0.15 {}
T {selected bitline to
10% VDD in 0.33 ns at
sf} 660 -140 0 0 0.15 0.15 {}
T {as MW1} 880 110 0 0 0.15 0.15 {}
