v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -900 0 0 0 {name=p1 lab=A0}
N -900 0 -820 0 {}
C {lab_pin.sym} -820 0 0 1 {name=l1 sig_type=std_logic lab=A0}
C {ipin.sym} -900 900 0 0 {name=p2 lab=A1}
N -900 900 -820 900 {}
C {lab_pin.sym} -820 900 0 1 {name=l2 sig_type=std_logic lab=A1}
C {iopin.sym} -900 -340 0 0 {name=p3 lab=VDD}
N -900 -340 -820 -340 {}
C {lab_pin.sym} -820 -340 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {iopin.sym} -900 340 0 0 {name=p4 lab=VSS}
N -900 340 -820 340 {}
C {lab_pin.sym} -820 340 0 1 {name=l4 sig_type=std_logic lab=VSS}
N -820 -340 700 -340 {}
N -820 340 700 340 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MPA0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -100 0 1 {name=l5 sig_type=std_logic lab=VDD}
N 20 -130 20 -340 {}
N 20 -70 20 0 {}
C {lab_pin.sym} -20 -100 0 0 {name=l6 sig_type=std_logic lab=A1B}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -100 0 0 {name=MPB0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -100 0 1 {name=l7 sig_type=std_logic lab=VDD}
N 180 -130 180 -340 {}
N 180 -70 180 0 {}
C {lab_pin.sym} 140 -100 0 0 {name=l8 sig_type=std_logic lab=A0B}
N 20 0 220 0 {}
C {lab_pin.sym} 220 0 0 1 {name=l9 sig_type=std_logic lab=N0}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MNA0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 100 0 1 {name=l10 sig_type=std_logic lab=VSS}
N 20 0 20 70 {}
C {lab_pin.sym} -20 100 0 0 {name=l11 sig_type=std_logic lab=A1B}
N 20 130 20 150 {}
C {lab_pin.sym} 20 140 0 0 {name=l12 sig_type=std_logic lab=S0}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 180 0 0 {name=MNB0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 180 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 180 0 0 {name=l14 sig_type=std_logic lab=A0B}
N 20 210 20 340 {}
N 220 0 420 0 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -100 0 0 {name=MPO0 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 -100 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 100 0 0 {name=MNO0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 100 0 1 {name=l16 sig_type=std_logic lab=VSS}
N 500 -130 500 -340 {}
N 500 130 500 340 {}
N 500 -70 500 70 {}
N 460 -100 460 100 {}
N 420 0 460 0 {}
N 500 0 540 0 {}
C {lab_pin.sym} 420 0 0 0 {name=l17 sig_type=std_logic lab=N0}
C {lab_pin.sym} 540 0 0 1 {name=l18 sig_type=std_logic lab=P0}
N 540 0 620 0 {}
C {opin.sym} 620 0 0 0 {name=p5 lab=P0}
N -820 0 -560 0 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 -100 0 0 {name=MPI0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -480 -100 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 100 0 0 {name=MNI0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -480 100 0 1 {name=l20 sig_type=std_logic lab=VSS}
N -480 -130 -480 -340 {}
N -480 130 -480 340 {}
N -480 -70 -480 70 {}
N -520 -100 -520 100 {}
N -560 0 -520 0 {}
N -480 0 -440 0 {}
C {lab_pin.sym} -560 0 0 0 {name=l21 sig_type=std_logic lab=A0}
C {lab_pin.sym} -440 0 0 1 {name=l22 sig_type=std_logic lab=A0B}
N -820 560 700 560 {}
C {lab_pin.sym} -820 560 0 0 {name=l23 sig_type=std_logic lab=VDD}
N -820 1240 700 1240 {}
C {lab_pin.sym} -820 1240 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MPA1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 800 0 1 {name=l25 sig_type=std_logic lab=VDD}
N 20 770 20 560 {}
N 20 830 20 900 {}
C {lab_pin.sym} -20 800 0 0 {name=l26 sig_type=std_logic lab=A1B}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 800 0 0 {name=MPB1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 800 0 1 {name=l27 sig_type=std_logic lab=VDD}
N 180 770 180 560 {}
N 180 830 180 900 {}
C {lab_pin.sym} 140 800 0 0 {name=l28 sig_type=std_logic lab=A0}
N 20 900 220 900 {}
C {lab_pin.sym} 220 900 0 1 {name=l29 sig_type=std_logic lab=N1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MNA1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1000 0 1 {name=l30 sig_type=std_logic lab=VSS}
N 20 900 20 970 {}
C {lab_pin.sym} -20 1000 0 0 {name=l31 sig_type=std_logic lab=A1B}
N 20 1030 20 1050 {}
C {lab_pin.sym} 20 1040 0 0 {name=l32 sig_type=std_logic lab=S1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1080 0 0 {name=MNB1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1080 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 1080 0 0 {name=l34 sig_type=std_logic lab=A0}
N 20 1110 20 1240 {}
N 220 900 420 900 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 800 0 0 {name=MPO1 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 800 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1000 0 0 {name=MNO1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1000 0 1 {name=l36 sig_type=std_logic lab=VSS}
N 500 770 500 560 {}
N 500 1030 500 1240 {}
N 500 830 500 970 {}
N 460 800 460 1000 {}
N 420 900 460 900 {}
N 500 900 540 900 {}
C {lab_pin.sym} 420 900 0 0 {name=l37 sig_type=std_logic lab=N1}
C {lab_pin.sym} 540 900 0 1 {name=l38 sig_type=std_logic lab=P1}
N 540 900 620 900 {}
C {opin.sym} 620 900 0 0 {name=p6 lab=P1}
N -820 900 -560 900 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 800 0 0 {name=MPI1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -480 800 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 1000 0 0 {name=MNI1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -480 1000 0 1 {name=l40 sig_type=std_logic lab=VSS}
N -480 770 -480 560 {}
N -480 1030 -480 1240 {}
N -480 830 -480 970 {}
N -520 800 -520 1000 {}
N -560 900 -520 900 {}
N -480 900 -440 900 {}
C {lab_pin.sym} -560 900 0 0 {name=l41 sig_type=std_logic lab=A1}
C {lab_pin.sym} -440 900 0 1 {name=l42 sig_type=std_logic lab=A1B}
N -820 1460 700 1460 {}
C {lab_pin.sym} -820 1460 0 0 {name=l43 sig_type=std_logic lab=VDD}
N -820 2140 700 2140 {}
C {lab_pin.sym} -820 2140 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1700 0 0 {name=MPA2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1700 0 1 {name=l45 sig_type=std_logic lab=VDD}
N 20 1670 20 1460 {}
N 20 1730 20 1800 {}
C {lab_pin.sym} -20 1700 0 0 {name=l46 sig_type=std_logic lab=A1}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 1700 0 0 {name=MPB2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 1700 0 1 {name=l47 sig_type=std_logic lab=VDD}
N 180 1670 180 1460 {}
N 180 1730 180 1800 {}
C {lab_pin.sym} 140 1700 0 0 {name=l48 sig_type=std_logic lab=A0B}
N 20 1800 220 1800 {}
C {lab_pin.sym} 220 1800 0 1 {name=l49 sig_type=std_logic lab=N2}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1900 0 0 {name=MNA2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1900 0 1 {name=l50 sig_type=std_logic lab=VSS}
N 20 1800 20 1870 {}
C {lab_pin.sym} -20 1900 0 0 {name=l51 sig_type=std_logic lab=A1}
N 20 1930 20 1950 {}
C {lab_pin.sym} 20 1940 0 0 {name=l52 sig_type=std_logic lab=S2}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1980 0 0 {name=MNB2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1980 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 1980 0 0 {name=l54 sig_type=std_logic lab=A0B}
N 20 2010 20 2140 {}
N 220 1800 420 1800 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 1700 0 0 {name=MPO2 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 1700 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1900 0 0 {name=MNO2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1900 0 1 {name=l56 sig_type=std_logic lab=VSS}
N 500 1670 500 1460 {}
N 500 1930 500 2140 {}
N 500 1730 500 1870 {}
N 460 1700 460 1900 {}
N 420 1800 460 1800 {}
N 500 1800 540 1800 {}
C {lab_pin.sym} 420 1800 0 0 {name=l57 sig_type=std_logic lab=N2}
C {lab_pin.sym} 540 1800 0 1 {name=l58 sig_type=std_logic lab=P2}
N 540 1800 620 1800 {}
C {opin.sym} 620 1800 0 0 {name=p7 lab=P2}
N -820 2360 700 2360 {}
C {lab_pin.sym} -820 2360 0 0 {name=l59 sig_type=std_logic lab=VDD}
N -820 3040 700 3040 {}
C {lab_pin.sym} -820 3040 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2600 0 0 {name=MPA3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2600 0 1 {name=l61 sig_type=std_logic lab=VDD}
N 20 2570 20 2360 {}
N 20 2630 20 2700 {}
C {lab_pin.sym} -20 2600 0 0 {name=l62 sig_type=std_logic lab=A1}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 2600 0 0 {name=MPB3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 2600 0 1 {name=l63 sig_type=std_logic lab=VDD}
N 180 2570 180 2360 {}
N 180 2630 180 2700 {}
C {lab_pin.sym} 140 2600 0 0 {name=l64 sig_type=std_logic lab=A0}
N 20 2700 220 2700 {}
C {lab_pin.sym} 220 2700 0 1 {name=l65 sig_type=std_logic lab=N3}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2800 0 0 {name=MNA3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2800 0 1 {name=l66 sig_type=std_logic lab=VSS}
N 20 2700 20 2770 {}
C {lab_pin.sym} -20 2800 0 0 {name=l67 sig_type=std_logic lab=A1}
N 20 2830 20 2850 {}
C {lab_pin.sym} 20 2840 0 0 {name=l68 sig_type=std_logic lab=S3}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2880 0 0 {name=MNB3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2880 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 2880 0 0 {name=l70 sig_type=std_logic lab=A0}
N 20 2910 20 3040 {}
N 220 2700 420 2700 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 2600 0 0 {name=MPO3 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 2600 0 1 {name=l71 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 2800 0 0 {name=MNO3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 2800 0 1 {name=l72 sig_type=std_logic lab=VSS}
N 500 2570 500 2360 {}
N 500 2830 500 3040 {}
N 500 2630 500 2770 {}
N 460 2600 460 2800 {}
N 420 2700 460 2700 {}
N 500 2700 540 2700 {}
C {lab_pin.sym} 420 2700 0 0 {name=l73 sig_type=std_logic lab=N3}
C {lab_pin.sym} 540 2700 0 1 {name=l74 sig_type=std_logic lab=P3}
N 540 2700 620 2700 {}
C {opin.sym} 620 2700 0 0 {name=p8 lab=P3}
T {input inverter, two
NAND2 loads, light
on the register} -560 360 0 0 0.15 0.15 {}
T {as MPI0} -560 1260 0 0 0.15 0.15 {}
T {NAND2 pull-up, rise only
loads the output inverter.
Two-high stack, 2x the input
inverter NMOS} -60 360 0 0 0.15 0.15 {}
T {drives 4 NAND3
inputs and 58 um of
wire, about 25 fF} 420 360 0 0 0.15 0.15 {}
