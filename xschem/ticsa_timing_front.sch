v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -280 0 0 0 {name=p1 lab=go}
N -280 0 -200 0 {}
C {lab_pin.sym} -200 0 0 1 {name=l1 sig_type=std_logic lab=go}
C {iopin.sym} -280 -260 0 0 {name=p2 lab=VDD}
N -280 -260 -200 -260 {}
C {lab_pin.sym} -200 -260 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {iopin.sym} -280 260 0 0 {name=p3 lab=VSS}
N -280 260 -200 260 {}
C {lab_pin.sym} -200 260 0 1 {name=l3 sig_type=std_logic lab=VSS}
N -200 -260 1000 -260 {}
N -200 260 1000 260 {}
N -200 0 -60 0 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MPtap1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -100 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MNtap1 l=0.45u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 100 0 1 {name=l5 sig_type=std_logic lab=VSS}
N 20 -130 20 -260 {}
N 20 130 20 260 {}
N 20 -70 20 70 {}
N -20 -100 -20 100 {}
N -60 0 -20 0 {}
N 20 0 60 0 {}
C {lab_pin.sym} -60 0 0 0 {name=l6 sig_type=std_logic lab=go}
C {lab_pin.sym} 60 0 0 1 {name=l7 sig_type=std_logic lab=tap1}
T {slow fall L 0.45, after register
clock-to-Q} -60 280 0 0 0.15 0.15 {}
N 60 0 200 0 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -100 0 0 {name=MPtap2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -100 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 100 0 0 {name=MNtap2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 100 0 1 {name=l9 sig_type=std_logic lab=VSS}
N 280 -130 280 -260 {}
N 280 130 280 260 {}
N 280 -70 280 70 {}
N 240 -100 240 100 {}
N 200 0 240 0 {}
N 280 0 320 0 {}
C {lab_pin.sym} 200 0 0 0 {name=l10 sig_type=std_logic lab=tap1}
C {lab_pin.sym} 320 0 0 1 {name=l11 sig_type=std_logic lab=tap2}
T {tap SET, sharp edge for the ACC
gate} 200 280 0 0 0.15 0.15 {}
N 320 0 460 0 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -100 0 0 {name=MPtap3 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -100 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 100 0 0 {name=MNtap3 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 100 0 1 {name=l13 sig_type=std_logic lab=VSS}
N 540 -130 540 -260 {}
N 540 130 540 260 {}
N 540 -70 540 70 {}
N 500 -100 500 100 {}
N 460 0 500 0 {}
N 540 0 580 0 {}
C {lab_pin.sym} 460 0 0 0 {name=l14 sig_type=std_logic lab=tap2}
C {lab_pin.sym} 580 0 0 1 {name=l15 sig_type=std_logic lab=tap3}
T {slow fall L 0.3, predecode
settling} 460 280 0 0 0.15 0.15 {}
N 580 0 720 0 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -100 0 0 {name=MPtap4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -100 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 100 0 0 {name=MNtap4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 100 0 1 {name=l17 sig_type=std_logic lab=VSS}
N 800 -130 800 -260 {}
N 800 130 800 260 {}
N 800 -70 800 70 {}
N 760 -100 760 100 {}
N 720 0 760 0 {}
N 800 0 840 0 {}
C {lab_pin.sym} 720 0 0 0 {name=l18 sig_type=std_logic lab=tap3}
C {lab_pin.sym} 840 0 0 1 {name=l19 sig_type=std_logic lab=tap4}
T {tap WL, sharp edge for the WLEN
gate} 720 280 0 0 0.15 0.15 {}
C {opin.sym} 1100 0 0 0 {name=p4 lab=tap4}
N 1020 0 1100 0 {}
C {lab_pin.sym} 1020 0 0 0 {name=l20 sig_type=std_logic lab=tap4}
C {opin.sym} 1100 -160 0 0 {name=p5 lab=tap2}
N 1020 -160 1100 -160 {}
C {lab_pin.sym} 1020 -160 0 0 {name=l21 sig_type=std_logic lab=tap2}
N 390 0 390 -160 {}
N 390 -160 1020 -160 {}
N 840 0 1020 0 {}
