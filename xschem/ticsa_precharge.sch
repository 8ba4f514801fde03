v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -60 0 0 {name=p1 lab=PCB}
N -400 -60 -320 -60 {}
C {lab_pin.sym} -320 -60 0 1 {name=l1 sig_type=std_logic lab=PCB}
C {iopin.sym} 700 0 0 0 {name=p2 lab=BLB}
N 620 0 700 0 {}
C {lab_pin.sym} 620 0 0 0 {name=l2 sig_type=std_logic lab=BLB}
C {iopin.sym} 700 200 0 0 {name=p3 lab=BL}
N 620 200 700 200 {}
C {lab_pin.sym} 620 200 0 0 {name=l3 sig_type=std_logic lab=BL}
C {iopin.sym} -400 -300 0 0 {name=p4 lab=VDD}
N -400 -300 -320 -300 {}
C {lab_pin.sym} -320 -300 0 1 {name=l4 sig_type=std_logic lab=VDD}
N -300 -300 560 -300 {}
C {lab_pin.sym} -300 -300 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=MP1 l=0.13u w=1.2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -150 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -150 0 0 {name=MP2 l=0.13u w=1.2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -150 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 100 0 0 {name=MP3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 100 0 1 {name=l8 sig_type=std_logic lab=VDD}
N 20 -180 20 -300 {}
N 320 -180 320 -300 {}
N -320 -60 -100 -60 {}
N -100 -60 -100 -150 {}
N -100 -150 -20 -150 {}
C {lab_pin.sym} 280 -150 0 0 {name=l9 sig_type=std_logic lab=PCB}
C {lab_pin.sym} 480 100 0 0 {name=l10 sig_type=std_logic lab=PCB}
N 20 -120 20 200 {}
N 20 200 620 200 {}
N 520 130 520 200 {}
N 320 -120 320 0 {}
N 320 0 520 0 {}
N 520 0 520 70 {}
N 520 0 620 0 {}
T {0 V to 90% of a 40 fF line in 0.35
ns at ss} -60 -240 0 0 0.15 0.15 {}
T {as MP1} 240 -240 0 0 0.15 0.15 {}
T {equalizer, half a pull-up} 560 60 0 0 0.15 0.15 {}
