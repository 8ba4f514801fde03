v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -280 -200 0 0 {name=p1 lab=tap2}
N -280 -200 -200 -200 {}
C {lab_pin.sym} -200 -200 0 1 {name=l1 sig_type=std_logic lab=tap2}
C {ipin.sym} -280 200 0 0 {name=p2 lab=tap4}
N -280 200 -200 200 {}
C {lab_pin.sym} -200 200 0 1 {name=l2 sig_type=std_logic lab=tap4}
C {iopin.sym} -280 -400 0 0 {name=p3 lab=VDD}
N -280 -400 -200 -400 {}
C {lab_pin.sym} -200 -400 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {iopin.sym} -280 400 0 0 {name=p4 lab=VSS}
N -280 400 -200 400 {}
C {lab_pin.sym} -200 400 0 1 {name=l4 sig_type=std_logic lab=VSS}
N -200 -400 5300 -400 {}
N -200 400 5300 400 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=MPprecharge l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -150 0 1 {name=l5 sig_type=std_logic lab=VDD}
N 20 -180 20 -400 {}
N 20 -120 20 0 {}
N -200 -200 -60 -200 {}
N -60 -200 -60 -150 {}
N -60 -150 -20 -150 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -150 0 0 {name=MPequalize l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -150 0 1 {name=l6 sig_type=std_logic lab=VDD}
N 220 -180 220 -400 {}
N 220 -120 220 0 {}
C {lab_pin.sym} 180 -150 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {capa.sym} 400 150 0 0 {name=Crbl m=1 value=10.25f}
N 400 120 400 0 {}
N 400 180 400 400 {}
T {pull-up as in the
precharge, on tap2: off
from SET, restores after
reset} -60 -300 0 0 0.15 0.15 {}
T {equalizer,
off} 240 -90 0 0 0.15 0.15 {}
T {bitline wire of the drawn column:
16 extracted cells and the
neighbour coupling. Plain, like
the extracted wire, so it stays
with the column at every
capacitance corner} 420 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MNaccess0 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 100 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 230 0 0 {name=MNdrive0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 230 0 1 {name=l9 sig_type=std_logic lab=VSS}
N 620 70 620 0 {}
N 620 130 620 200 {}
N 620 260 620 400 {}
C {lab_pin.sym} 620 150 0 0 {name=l10 sig_type=std_logic lab=rbl_q0}
C {lab_pin.sym} 580 100 0 0 {name=l11 sig_type=std_logic lab=tap4}
C {lab_pin.sym} 580 230 0 0 {name=l12 sig_type=std_logic lab=tap7}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=MNaccess1 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 100 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 230 0 0 {name=MNdrive1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 230 0 1 {name=l14 sig_type=std_logic lab=VSS}
N 820 70 820 0 {}
N 820 130 820 200 {}
N 820 260 820 400 {}
C {lab_pin.sym} 820 150 0 0 {name=l15 sig_type=std_logic lab=rbl_q1}
C {lab_pin.sym} 780 100 0 0 {name=l16 sig_type=std_logic lab=tap4}
C {lab_pin.sym} 780 230 0 0 {name=l17 sig_type=std_logic lab=tap7}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=MNaccess2 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 100 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 230 0 0 {name=MNdrive2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 230 0 1 {name=l19 sig_type=std_logic lab=VSS}
N 1020 70 1020 0 {}
N 1020 130 1020 200 {}
N 1020 260 1020 400 {}
C {lab_pin.sym} 1020 150 0 0 {name=l20 sig_type=std_logic lab=rbl_q2}
C {lab_pin.sym} 980 100 0 0 {name=l21 sig_type=std_logic lab=tap4}
C {lab_pin.sym} 980 230 0 0 {name=l22 sig_type=std_logic lab=tap7}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=MNaccess3 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 100 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 230 0 0 {name=MNdrive3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 230 0 1 {name=l24 sig_type=std_logic lab=VSS}
N 1220 70 1220 0 {}
N 1220 130 1220 200 {}
N 1220 260 1220 400 {}
C {lab_pin.sym} 1220 150 0 0 {name=l25 sig_type=std_logic lab=rbl_q3}
C {lab_pin.sym} 1180 100 0 0 {name=l26 sig_type=std_logic lab=tap4}
C {lab_pin.sym} 1180 230 0 0 {name=l27 sig_type=std_logic lab=tap7}
T {4 bitcell read stacks, access 0.20/0.13 over pull-down
0.30/0.13: the line falls 4 times as fast as the selected
bitline, so the split at the trip is the replica swing over
4. The pull-downs take tap7 and stop the discharge two stages
after the trip} 560 420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 100 0 0 {name=MNidle0 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 100 0 1 {name=l28 sig_type=std_logic lab=VSS}
N 1520 70 1520 0 {}
N 1520 130 1520 400 {}
C {lab_pin.sym} 1480 100 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 100 0 0 {name=MNidle1 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 100 0 1 {name=l30 sig_type=std_logic lab=VSS}
N 1680 70 1680 0 {}
N 1680 130 1680 400 {}
C {lab_pin.sym} 1640 100 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 100 0 0 {name=MNidle2 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 100 0 1 {name=l32 sig_type=std_logic lab=VSS}
N 1840 70 1840 0 {}
N 1840 130 1840 400 {}
C {lab_pin.sym} 1800 100 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 100 0 0 {name=MNidle3 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2000 100 0 1 {name=l34 sig_type=std_logic lab=VSS}
N 2000 70 2000 0 {}
N 2000 130 2000 400 {}
C {lab_pin.sym} 1960 100 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2140 100 0 0 {name=MNidle4 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2160 100 0 1 {name=l36 sig_type=std_logic lab=VSS}
N 2160 70 2160 0 {}
N 2160 130 2160 400 {}
C {lab_pin.sym} 2120 100 0 0 {name=l37 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 100 0 0 {name=MNidle5 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 100 0 1 {name=l38 sig_type=std_logic lab=VSS}
N 2320 70 2320 0 {}
N 2320 130 2320 400 {}
C {lab_pin.sym} 2280 100 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2460 100 0 0 {name=MNidle6 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2480 100 0 1 {name=l40 sig_type=std_logic lab=VSS}
N 2480 70 2480 0 {}
N 2480 130 2480 400 {}
C {lab_pin.sym} 2440 100 0 0 {name=l41 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2620 100 0 0 {name=MNidle7 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2640 100 0 1 {name=l42 sig_type=std_logic lab=VSS}
N 2640 70 2640 0 {}
N 2640 130 2640 400 {}
C {lab_pin.sym} 2600 100 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2780 100 0 0 {name=MNidle8 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2800 100 0 1 {name=l44 sig_type=std_logic lab=VSS}
N 2800 70 2800 0 {}
N 2800 130 2800 400 {}
C {lab_pin.sym} 2760 100 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 100 0 0 {name=MNidle9 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 100 0 1 {name=l46 sig_type=std_logic lab=VSS}
N 2960 70 2960 0 {}
N 2960 130 2960 400 {}
C {lab_pin.sym} 2920 100 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 100 0 0 {name=MNidle10 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 100 0 1 {name=l48 sig_type=std_logic lab=VSS}
N 3120 70 3120 0 {}
N 3120 130 3120 400 {}
C {lab_pin.sym} 3080 100 0 0 {name=l49 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3260 100 0 0 {name=MNidle11 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3280 100 0 1 {name=l50 sig_type=std_logic lab=VSS}
N 3280 70 3280 0 {}
N 3280 130 3280 400 {}
C {lab_pin.sym} 3240 100 0 0 {name=l51 sig_type=std_logic lab=VSS}
T {12 access devices held off, the drains of the other rows} 1460 420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 100 0 0 {name=MNmux l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 100 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 -150 0 0 {name=MPmux l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3820 -150 0 1 {name=l53 sig_type=std_logic lab=VDD}
N 3620 70 3620 0 {}
N 3820 -120 3820 0 {}
C {lab_pin.sym} 3580 100 0 0 {name=l54 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3780 -150 0 0 {name=l55 sig_type=std_logic lab=VSS}
N 20 0 3820 0 {}
C {lab_pin.sym} 3000 0 0 1 {name=l56 sig_type=std_logic lab=rbl}
N 3820 -180 3820 -250 {}
N 3820 -250 4000 -250 {}
N 4000 -250 4000 250 {}
N 4000 250 3620 250 {}
N 3620 250 3620 130 {}
C {lab_pin.sym} 4000 0 0 1 {name=l57 sig_type=std_logic lab=rbl_dl}
T {selected mux
pair on} 3560 -300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 100 0 0 {name=MNhalf l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 100 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 -150 0 0 {name=MPhalf l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 -150 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 100 0 0 {name=MNwrite l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4420 100 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4600 -150 0 0 {name=MPisolate l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4620 -150 0 1 {name=l61 sig_type=std_logic lab=VDD}
N 4000 -250 4220 -250 {}
N 4220 -250 4220 -180 {}
N 4220 -120 4220 -60 {}
C {lab_pin.sym} 4220 -60 0 0 {name=l62 sig_type=std_logic lab=VDD}
N 4000 250 4220 250 {}
N 4220 250 4220 130 {}
N 4220 70 4220 40 {}
C {lab_pin.sym} 4220 40 0 0 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4180 100 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4180 -150 0 0 {name=l65 sig_type=std_logic lab=VDD}
N 4220 250 4300 250 {}
N 4420 70 4420 50 {}
N 4420 50 4300 50 {}
N 4300 50 4300 250 {}
N 4420 130 4420 400 {}
C {lab_pin.sym} 4380 100 0 0 {name=l66 sig_type=std_logic lab=VSS}
N 4220 -250 4620 -250 {}
N 4620 -250 4620 -180 {}
C {lab_pin.sym} 4580 -150 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {capa.sym} 4800 150 0 0 {name=Crbldl m=1 value=6.6f}
N 4620 -250 4800 -250 {}
N 4800 -250 4800 120 {}
N 4800 180 4800 400 {}
C {capa.sym} 4620 150 0 0 {name=Crblsa m=1 value=6.4f}
N 4620 -120 4620 120 {}
N 4620 180 4620 400 {}
C {lab_pin.sym} 4620 0 0 1 {name=l68 sig_type=std_logic lab=rbl_sa}
T {half-selected mux pair and write pass gate off,
isolation PMOS on, data line and sense node wire
as extracted from the slice} 4160 420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5000 -100 0 0 {name=MPtap6 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5020 -100 0 1 {name=l69 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 5000 100 0 0 {name=MNtap6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5020 100 0 1 {name=l70 sig_type=std_logic lab=VSS}
N 5020 -130 5020 -400 {}
N 5020 130 5020 400 {}
N 5020 -70 5020 70 {}
N 4980 -100 4980 100 {}
N 4940 0 4980 0 {}
N 5020 0 5060 0 {}
C {lab_pin.sym} 4940 0 0 0 {name=l71 sig_type=std_logic lab=rbl}
C {lab_pin.sym} 5060 0 0 1 {name=l72 sig_type=std_logic lab=tap6}
T {senses the replica bitline,
PMOS five times the NMOS so
the trip sits high and the
replica swing grows less with
VDD} 4940 -380 0 0 0.15 0.15 {}
N 5060 0 5140 0 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5200 -100 0 0 {name=MPtap7 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5220 -100 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 5200 100 0 0 {name=MNtap7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5220 100 0 1 {name=l74 sig_type=std_logic lab=VSS}
N 5220 -130 5220 -400 {}
N 5220 130 5220 400 {}
N 5220 -70 5220 70 {}
N 5180 -100 5180 100 {}
N 5140 0 5180 0 {}
N 5220 0 5260 0 {}
C {lab_pin.sym} 5140 0 0 0 {name=l75 sig_type=std_logic lab=tap6}
C {lab_pin.sym} 5260 0 0 1 {name=l76 sig_type=std_logic lab=tap7}
T {tap SAE, closes
WLEN in a read} 5180 100 0 0 0.15 0.15 {}
C {opin.sym} 5500 0 0 0 {name=p5 lab=tap7}
N 5420 0 5500 0 {}
C {lab_pin.sym} 5420 0 0 0 {name=l77 sig_type=std_logic lab=tap7}
N 5260 0 5420 0 {}
C {opin.sym} 5500 -200 0 0 {name=p6 lab=rbl}
N 5420 -200 5500 -200 {}
C {lab_pin.sym} 5420 -200 0 0 {name=l78 sig_type=std_logic lab=rbl}
