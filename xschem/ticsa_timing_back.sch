v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -280 0 0 0 {name=p1 lab=tap7}
N -280 0 -200 0 {}
C {lab_pin.sym} -200 0 0 1 {name=l1 sig_type=std_logic lab=tap7}
C {ipin.sym} -280 900 0 0 {name=p2 lab=SAE}
N -280 900 -200 900 {}
C {lab_pin.sym} -200 900 0 1 {name=l2 sig_type=std_logic lab=SAE}
C {iopin.sym} -280 -260 0 0 {name=p3 lab=VDD}
N -280 -260 -200 -260 {}
C {lab_pin.sym} -200 -260 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {iopin.sym} -280 260 0 0 {name=p4 lab=VSS}
N -280 260 -200 260 {}
C {lab_pin.sym} -200 260 0 1 {name=l4 sig_type=std_logic lab=VSS}
N -200 -260 2000 -260 {}
N -200 260 2000 260 {}
N -200 640 2000 640 {}
C {lab_pin.sym} -200 640 0 0 {name=l5 sig_type=std_logic lab=VDD}
N -200 1160 2000 1160 {}
C {lab_pin.sym} -200 1160 0 0 {name=l6 sig_type=std_logic lab=VSS}
N -200 0 -60 0 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MPtap8 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -100 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MNtap8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 100 0 1 {name=l8 sig_type=std_logic lab=VSS}
N 20 -130 20 -260 {}
N 20 130 20 260 {}
N 20 -70 20 70 {}
N -20 -100 -20 100 {}
N -60 0 -20 0 {}
N 20 0 60 0 {}
C {lab_pin.sym} -60 0 0 0 {name=l9 sig_type=std_logic lab=tap7}
C {lab_pin.sym} 60 0 0 1 {name=l10 sig_type=std_logic lab=tap8}
T {slow rise L 0.3, write pulse
length} -60 280 0 0 0.15 0.15 {}
N 60 0 200 0 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -100 0 0 {name=MPtap9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -100 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 100 0 0 {name=MNtap9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 100 0 1 {name=l12 sig_type=std_logic lab=VSS}
N 280 -130 280 -260 {}
N 280 130 280 260 {}
N 280 -70 280 70 {}
N 240 -100 240 100 {}
N 200 0 240 0 {}
N 280 0 320 0 {}
C {lab_pin.sym} 200 0 0 0 {name=l13 sig_type=std_logic lab=tap8}
C {lab_pin.sym} 320 0 0 1 {name=l14 sig_type=std_logic lab=tap9}
T {tap WEND, closes WLEN in a write} 200 280 0 0 0.15 0.15 {}
N 320 0 460 0 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -100 0 0 {name=MPtap10 l=0.7u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -100 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 100 0 0 {name=MNtap10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 100 0 1 {name=l16 sig_type=std_logic lab=VSS}
N 540 -130 540 -260 {}
N 540 130 540 260 {}
N 540 -70 540 70 {}
N 500 -100 500 100 {}
N 460 0 500 0 {}
N 540 0 580 0 {}
C {lab_pin.sym} 460 0 0 0 {name=l17 sig_type=std_logic lab=tap9}
C {lab_pin.sym} 580 0 0 1 {name=l18 sig_type=std_logic lab=tap10}
T {slow rise L 0.7, wordline low and
ISO up before precharge} 460 280 0 0 0.15 0.15 {}
N 580 0 720 0 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -100 0 0 {name=MPtap11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -100 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 100 0 0 {name=MNtap11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 100 0 1 {name=l20 sig_type=std_logic lab=VSS}
N 800 -130 800 -260 {}
N 800 130 800 260 {}
N 800 -70 800 70 {}
N 760 -100 760 100 {}
N 720 0 760 0 {}
N 800 0 840 0 {}
C {lab_pin.sym} 720 0 0 0 {name=l21 sig_type=std_logic lab=tap10}
C {lab_pin.sym} 840 0 0 1 {name=l22 sig_type=std_logic lab=tap11}
T {tap END, drives the ACC and WDE
gates} 720 280 0 0 0.15 0.15 {}
N 840 0 980 0 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -100 0 0 {name=MPtap12 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -100 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 100 0 0 {name=MNtap12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 100 0 1 {name=l24 sig_type=std_logic lab=VSS}
N 1060 -130 1060 -260 {}
N 1060 130 1060 260 {}
N 1060 -70 1060 70 {}
N 1020 -100 1020 100 {}
N 980 0 1020 0 {}
N 1060 0 1100 0 {}
C {lab_pin.sym} 980 0 0 0 {name=l25 sig_type=std_logic lab=tap11}
C {lab_pin.sym} 1100 0 0 1 {name=l26 sig_type=std_logic lab=tap12}
T {slow rise L 0.5, precharge restore} 980 280 0 0 0.15 0.15 {}
N 1100 0 1240 0 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -100 0 0 {name=MPtap13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -100 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 100 0 0 {name=MNtap13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 100 0 1 {name=l28 sig_type=std_logic lab=VSS}
N 1320 -130 1320 -260 {}
N 1320 130 1320 260 {}
N 1320 -70 1320 70 {}
N 1280 -100 1280 100 {}
N 1240 0 1280 0 {}
N 1320 0 1360 0 {}
C {lab_pin.sym} 1240 0 0 0 {name=l29 sig_type=std_logic lab=tap12}
C {lab_pin.sym} 1360 0 0 1 {name=l30 sig_type=std_logic lab=tap13}
T {tap RELEASE, drops SAE} 1240 280 0 0 0.15 0.15 {}
N 1360 0 1500 0 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -100 0 0 {name=MPtap14 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -100 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 100 0 0 {name=MNtap14 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 100 0 1 {name=l32 sig_type=std_logic lab=VSS}
N 1580 -130 1580 -260 {}
N 1580 130 1580 260 {}
N 1580 -70 1580 70 {}
N 1540 -100 1540 100 {}
N 1500 0 1540 0 {}
N 1580 0 1620 0 {}
C {lab_pin.sym} 1500 0 0 0 {name=l33 sig_type=std_logic lab=tap13}
C {lab_pin.sym} 1620 0 0 1 {name=l34 sig_type=std_logic lab=rel}
T {resets the one-shot until the
chain has recovered to here} 1500 280 0 0 0.15 0.15 {}
C {opin.sym} 2200 -560 0 0 {name=p5 lab=tap9}
N 2120 -560 2200 -560 {}
C {lab_pin.sym} 2120 -560 0 0 {name=l35 sig_type=std_logic lab=tap9}
C {opin.sym} 2200 -480 0 0 {name=p6 lab=tap11}
N 2120 -480 2200 -480 {}
C {lab_pin.sym} 2120 -480 0 0 {name=l36 sig_type=std_logic lab=tap11}
C {opin.sym} 2200 -400 0 0 {name=p7 lab=tap13}
N 2120 -400 2200 -400 {}
C {lab_pin.sym} 2120 -400 0 0 {name=l37 sig_type=std_logic lab=tap13}
C {opin.sym} 2200 -320 0 0 {name=p8 lab=rel}
N 2120 -320 2200 -320 {}
C {lab_pin.sym} 2120 -320 0 0 {name=l38 sig_type=std_logic lab=rel}
N 390 0 390 -560 {}
N 390 -560 2120 -560 {}
N 910 0 910 -480 {}
N 910 -480 2120 -480 {}
N 1430 0 1430 -400 {}
N 1430 -400 2120 -400 {}
N 1620 0 1620 -320 {}
N 1620 -320 2120 -320 {}
N -200 900 -60 900 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MPsaelow l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 800 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MNsaelow l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1000 0 1 {name=l40 sig_type=std_logic lab=VSS}
N 20 770 20 640 {}
N 20 1030 20 1160 {}
N 20 830 20 970 {}
N -20 800 -20 1000 {}
N -60 900 -20 900 {}
N 20 900 60 900 {}
C {lab_pin.sym} -60 900 0 0 {name=l41 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 60 900 0 1 {name=l42 sig_type=std_logic lab=saelow}
T {switches near 0.3 V, so it rises
only once SAE is below the tail
threshold} -60 1180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 800 0 0 {name=MPisorst1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 800 0 1 {name=l43 sig_type=std_logic lab=VDD}
N 420 770 420 640 {}
N 420 830 420 900 {}
C {lab_pin.sym} 380 800 0 0 {name=l44 sig_type=std_logic lab=rel}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 800 0 0 {name=MPisorst2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 800 0 1 {name=l45 sig_type=std_logic lab=VDD}
N 580 770 580 640 {}
N 580 830 580 900 {}
C {lab_pin.sym} 540 800 0 0 {name=l46 sig_type=std_logic lab=saelow}
N 420 900 620 900 {}
C {lab_pin.sym} 620 900 0 1 {name=l47 sig_type=std_logic lab=tap15}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1000 0 0 {name=MNisorst1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1000 0 1 {name=l48 sig_type=std_logic lab=VSS}
N 420 900 420 970 {}
C {lab_pin.sym} 380 1000 0 0 {name=l49 sig_type=std_logic lab=rel}
N 420 1030 420 1050 {}
C {lab_pin.sym} 420 1040 0 0 {name=l50 sig_type=std_logic lab=isorst_n0}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1080 0 0 {name=MNisorst2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1080 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 1080 0 0 {name=l52 sig_type=std_logic lab=saelow}
N 420 1110 420 1160 {}
T {drops ISO one stage after RELEASE and only with SAE
low, so no tail sinks current through a reopened
isolation pair} 340 1180 0 0 0.15 0.15 {}
C {opin.sym} 2200 900 0 0 {name=p9 lab=tap15}
N 2120 900 2200 900 {}
C {lab_pin.sym} 2120 900 0 0 {name=l53 sig_type=std_logic lab=tap15}
N 620 900 2120 900 {}
