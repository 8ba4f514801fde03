v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -500 -80 0 0 {name=p1 lab=BL0}
N -500 -80 -420 -80 {}
C {lab_pin.sym} -420 -80 0 1 {name=l1 sig_type=std_logic lab=BL0}
C {iopin.sym} -500 -40 0 0 {name=p2 lab=BLB0}
N -500 -40 -420 -40 {}
C {lab_pin.sym} -420 -40 0 1 {name=l2 sig_type=std_logic lab=BLB0}
C {iopin.sym} -500 0 0 0 {name=p3 lab=BL1}
N -500 0 -420 0 {}
C {lab_pin.sym} -420 0 0 1 {name=l3 sig_type=std_logic lab=BL1}
C {iopin.sym} -500 40 0 0 {name=p4 lab=BLB1}
N -500 40 -420 40 {}
C {lab_pin.sym} -420 40 0 1 {name=l4 sig_type=std_logic lab=BLB1}
C {ipin.sym} -500 80 0 0 {name=p5 lab=S0}
N -500 80 -420 80 {}
C {lab_pin.sym} -420 80 0 1 {name=l5 sig_type=std_logic lab=S0}
C {ipin.sym} -500 120 0 0 {name=p6 lab=S1}
N -500 120 -420 120 {}
C {lab_pin.sym} -420 120 0 1 {name=l6 sig_type=std_logic lab=S1}
C {iopin.sym} 1300 -40 0 0 {name=p7 lab=DL}
N 1220 -40 1300 -40 {}
C {lab_pin.sym} 1220 -40 0 0 {name=l7 sig_type=std_logic lab=DL}
C {iopin.sym} 1300 0 0 0 {name=p8 lab=DLB}
N 1220 0 1300 0 {}
C {lab_pin.sym} 1220 0 0 0 {name=l8 sig_type=std_logic lab=DLB}
C {iopin.sym} -500 -360 0 0 {name=p9 lab=VDD}
N -500 -360 -420 -360 {}
C {lab_pin.sym} -420 -360 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {iopin.sym} -500 360 0 0 {name=p10 lab=VSS}
N -500 360 -420 360 {}
C {lab_pin.sym} -420 360 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=MP0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -120 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=MN0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l12 sig_type=std_logic lab=VSS}
N 20 -90 20 90 {}
N -60 0 20 0 {}
C {lab_pin.sym} -60 0 0 0 {name=l13 sig_type=std_logic lab=BL0}
N 20 -150 20 -190 {}
N 20 -190 100 -190 {}
N 100 -190 100 190 {}
N 100 190 20 190 {}
N 20 190 20 150 {}
C {lab_pin.sym} 100 -190 0 1 {name=l14 sig_type=std_logic lab=DL}
C {lab_pin.sym} -20 -120 0 0 {name=l15 sig_type=std_logic lab=S1}
C {lab_pin.sym} -20 120 0 0 {name=l16 sig_type=std_logic lab=S0}
T {passes the split
near VDD and the
restore} -40 -300 0 0 0.15 0.15 {}
T {carries the write
low in series with
the driver} -40 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -120 0 0 {name=MP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 300 -120 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 120 0 0 {name=MN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 120 0 1 {name=l18 sig_type=std_logic lab=VSS}
N 300 -90 300 90 {}
N 220 0 300 0 {}
C {lab_pin.sym} 220 0 0 0 {name=l19 sig_type=std_logic lab=BLB0}
N 300 -150 300 -190 {}
N 300 -190 380 -190 {}
N 380 -190 380 190 {}
N 380 190 300 190 {}
N 300 190 300 150 {}
C {lab_pin.sym} 380 -190 0 1 {name=l20 sig_type=std_logic lab=DLB}
C {lab_pin.sym} 260 -120 0 0 {name=l21 sig_type=std_logic lab=S1}
C {lab_pin.sym} 260 120 0 0 {name=l22 sig_type=std_logic lab=S0}
T {as MP0} 240 -300 0 0 0.15 0.15 {}
T {as MN0} 240 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -120 0 0 {name=MP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -120 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 120 0 0 {name=MN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 120 0 1 {name=l24 sig_type=std_logic lab=VSS}
N 580 -90 580 90 {}
N 500 0 580 0 {}
C {lab_pin.sym} 500 0 0 0 {name=l25 sig_type=std_logic lab=BL1}
N 580 -150 580 -190 {}
N 580 -190 660 -190 {}
N 660 -190 660 190 {}
N 660 190 580 190 {}
N 580 190 580 150 {}
C {lab_pin.sym} 660 -190 0 1 {name=l26 sig_type=std_logic lab=DL}
C {lab_pin.sym} 540 -120 0 0 {name=l27 sig_type=std_logic lab=S0}
C {lab_pin.sym} 540 120 0 0 {name=l28 sig_type=std_logic lab=S1}
T {as MP0} 520 -300 0 0 0.15 0.15 {}
T {as MN0} 520 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -120 0 0 {name=MP3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 -120 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 120 0 0 {name=MN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 120 0 1 {name=l30 sig_type=std_logic lab=VSS}
N 860 -90 860 90 {}
N 780 0 860 0 {}
C {lab_pin.sym} 780 0 0 0 {name=l31 sig_type=std_logic lab=BLB1}
N 860 -150 860 -190 {}
N 860 -190 940 -190 {}
N 940 -190 940 190 {}
N 940 190 860 190 {}
N 860 190 860 150 {}
C {lab_pin.sym} 940 -190 0 1 {name=l32 sig_type=std_logic lab=DLB}
C {lab_pin.sym} 820 -120 0 0 {name=l33 sig_type=std_logic lab=S0}
C {lab_pin.sym} 820 120 0 0 {name=l34 sig_type=std_logic lab=S1}
T {as MP0} 800 -300 0 0 0.15 0.15 {}
T {as MN0} 800 240 0 0 0.15 0.15 {}
