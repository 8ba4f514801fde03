v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -100 0 0 {name=p1 lab=DL}
N -200 -100 -120 -100 {}
C {lab_pin.sym} -120 -100 0 1 {name=l1 sig_type=std_logic lab=DL}
C {ipin.sym} -200 -40 0 0 {name=p2 lab=ISO}
N -200 -40 -120 -40 {}
C {lab_pin.sym} -120 -40 0 1 {name=l2 sig_type=std_logic lab=ISO}
C {ipin.sym} -200 500 0 0 {name=p3 lab=SAE}
N -200 500 -120 500 {}
C {lab_pin.sym} -120 500 0 1 {name=l3 sig_type=std_logic lab=SAE}
C {iopin.sym} -200 700 0 0 {name=p4 lab=DLB}
N -200 700 -120 700 {}
C {lab_pin.sym} -120 700 0 1 {name=l4 sig_type=std_logic lab=DLB}
C {opin.sym} 1300 -40 0 0 {name=p5 lab=SA}
N 1220 -40 1300 -40 {}
C {lab_pin.sym} 1220 -40 0 0 {name=l5 sig_type=std_logic lab=SA}
C {opin.sym} 1300 0 0 0 {name=p6 lab=SAB}
N 1220 0 1300 0 {}
C {lab_pin.sym} 1220 0 0 0 {name=l6 sig_type=std_logic lab=SAB}
C {iopin.sym} -200 -300 0 0 {name=p7 lab=VDD}
N -200 -300 -120 -300 {}
C {lab_pin.sym} -120 -300 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {iopin.sym} -200 620 0 0 {name=p8 lab=VSS}
N -200 620 -120 620 {}
C {lab_pin.sym} -120 620 0 1 {name=l8 sig_type=std_logic lab=VSS}
N -120 -300 1000 -300 {}
N -120 620 1000 620 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -30 0 0 {name=MI1 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -30 0 0 {name=MI2 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -180 0 0 {name=MP1 l=0.3u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -180 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -180 0 0 {name=MP2 l=0.3u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -180 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 150 0 0 {name=MN1 l=0.25u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 150 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 150 0 0 {name=MN2 l=0.25u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 150 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 420 0 0 {name=MT l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 420 0 1 {name=l15 sig_type=std_logic lab=VSS}
N -120 -100 220 -100 {}
N 220 -100 220 -60 {}
N -120 -40 100 -40 {}
N 100 -40 100 -30 {}
N 100 -30 180 -30 {}
C {lab_pin.sym} 880 -30 0 0 {name=l16 sig_type=std_logic lab=ISO}
N 220 0 420 0 {}
N 920 0 720 0 {}
N 920 -60 920 -100 {}
N 920 -100 1000 -100 {}
C {lab_pin.sym} 1000 -100 0 1 {name=l17 sig_type=std_logic lab=DLB}
N -120 700 1000 700 {}
C {lab_pin.sym} 1000 700 0 1 {name=l18 sig_type=std_logic lab=DLB}
N 420 -210 420 -300 {}
N 720 -210 720 -300 {}
N 420 -150 420 120 {}
N 720 -150 720 120 {}
N 380 -180 380 150 {}
N 680 -180 680 150 {}
N 420 -60 680 -60 {}
N 720 60 380 60 {}
N 420 180 420 260 {}
N 420 260 720 260 {}
N 720 260 720 180 {}
N 580 390 580 260 {}
C {lab_pin.sym} 500 260 0 1 {name=l19 sig_type=std_logic lab=TAIL}
N 580 450 580 620 {}
N -120 500 520 500 {}
N 520 500 520 420 {}
N 520 420 540 420 {}
C {lab_pin.sym} 420 -100 0 1 {name=l20 sig_type=std_logic lab=SA}
C {lab_pin.sym} 720 -100 0 1 {name=l21 sig_type=std_logic lab=SAB}
C {lab_pin.sym} 420 -20 0 1 {name=l22 sig_type=std_logic lab=SA}
C {lab_pin.sym} 720 20 0 1 {name=l23 sig_type=std_logic lab=SAB}
T {wide, so SA tracks
DL before ISO
rises} 140 40 0 0 0.15 0.15 {}
T {as MI1} 940 20 0 0 0.15 0.15 {}
T {0.45 um2, PMOS
mismatch is
weighted down by
gm} 460 -290 0 0 0.15 0.15 {}
T {as MP1} 760 -290 0 0 0.15 0.15 {}
T {1 um2 gives
3.9 mV Vt
sigma, short L
for speed} 220 200 0 0 0.15 0.15 {}
T {as MN1} 760 200 0 0 0.15 0.15 {}
T {latch node to 10%
VDD in 0.1 ns at tt} 620 460 0 0 0.15 0.15 {}
