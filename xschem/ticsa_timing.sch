v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ticsa_timing_oneshot.sym} 0 0 0 0 {name=xoneshot}
C {ticsa_timing_front.sym} 500 0 0 0 {name=xfront}
C {ticsa_timing_split.sym} 1000 0 0 0 {name=xsplit}
C {ticsa_timing_back.sym} 1500 0 0 0 {name=xback}
C {ticsa_timing_accwl.sym} 2100 0 0 0 {name=xaccwl}
C {ticsa_timing_dummy.sym} 1500 600 0 0 {name=xdummy}
C {ticsa_timing_isosae.sym} 2100 600 0 0 {name=xisosae}
N -420 10 -100 10 {}
N 100 10 250 10 {}
N 250 10 400 10 {}
C {lab_pin.sym} 140 10 0 1 {name=l1 sig_type=std_logic lab=go}
N 600 10 750 10 {}
N 750 10 900 10 {}
C {lab_pin.sym} 640 10 0 1 {name=l2 sig_type=std_logic lab=tap2}
N 600 30 750 30 {}
N 750 30 900 30 {}
C {lab_pin.sym} 640 30 0 1 {name=l3 sig_type=std_logic lab=tap4}
N 1100 30 1250 30 {}
N 1250 30 1250 10 {}
N 1250 10 1400 10 {}
C {lab_pin.sym} 1140 30 0 1 {name=l4 sig_type=std_logic lab=tap7}
N -100 30 -140 30 {}
C {lab_pin.sym} -140 30 0 0 {name=l5 sig_type=std_logic lab=rel}
N 100 30 140 30 {}
C {lab_pin.sym} 140 30 0 1 {name=l6 sig_type=std_logic lab=gob}
N -20 -40 -20 -150 {}
N 20 80 20 260 {}
N 480 -40 480 -150 {}
N 520 80 520 260 {}
N 1100 10 1140 10 {}
C {lab_pin.sym} 1140 10 0 1 {name=l7 sig_type=std_logic lab=rbl}
N 980 -40 980 -150 {}
N 1020 80 1020 260 {}
N 1400 30 1360 30 {}
C {lab_pin.sym} 1360 30 0 0 {name=l8 sig_type=std_logic lab=SAE}
N 1600 10 1640 10 {}
C {lab_pin.sym} 1640 10 0 1 {name=l9 sig_type=std_logic lab=tap9}
N 1600 30 1640 30 {}
C {lab_pin.sym} 1640 30 0 1 {name=l10 sig_type=std_logic lab=tap11}
N 1600 50 1640 50 {}
C {lab_pin.sym} 1640 50 0 1 {name=l11 sig_type=std_logic lab=tap13}
N 1600 70 1640 70 {}
C {lab_pin.sym} 1640 70 0 1 {name=l12 sig_type=std_logic lab=rel}
N 1600 90 1640 90 {}
C {lab_pin.sym} 1640 90 0 1 {name=l13 sig_type=std_logic lab=tap15}
N 1480 -40 1480 -150 {}
N 1520 140 1520 260 {}
N 2000 10 1960 10 {}
C {lab_pin.sym} 1960 10 0 0 {name=l14 sig_type=std_logic lab=WER}
N 2000 30 1960 30 {}
C {lab_pin.sym} 1960 30 0 0 {name=l15 sig_type=std_logic lab=CER}
N 2000 50 1960 50 {}
C {lab_pin.sym} 1960 50 0 0 {name=l16 sig_type=std_logic lab=tap2}
N 2000 70 1960 70 {}
C {lab_pin.sym} 1960 70 0 0 {name=l17 sig_type=std_logic lab=tap11}
N 2000 90 1960 90 {}
C {lab_pin.sym} 1960 90 0 0 {name=l18 sig_type=std_logic lab=tap4}
N 2000 110 1960 110 {}
C {lab_pin.sym} 1960 110 0 0 {name=l19 sig_type=std_logic lab=tap9}
N 2000 130 1960 130 {}
C {lab_pin.sym} 1960 130 0 0 {name=l20 sig_type=std_logic lab=tap7}
N 2200 10 2240 10 {}
C {lab_pin.sym} 2240 10 0 1 {name=l21 sig_type=std_logic lab=web}
N 2200 30 2240 30 {}
C {lab_pin.sym} 2240 30 0 1 {name=l22 sig_type=std_logic lab=ACC}
N 2200 50 2240 50 {}
C {lab_pin.sym} 2240 50 0 1 {name=l23 sig_type=std_logic lab=WLEN}
N 2080 -40 2080 -150 {}
N 2120 180 2120 260 {}
N 1400 610 1360 610 {}
C {lab_pin.sym} 1360 610 0 0 {name=l24 sig_type=std_logic lab=WLEN}
N 1400 630 1360 630 {}
C {lab_pin.sym} 1360 630 0 0 {name=l25 sig_type=std_logic lab=web}
N 1400 650 1360 650 {}
C {lab_pin.sym} 1360 650 0 0 {name=l26 sig_type=std_logic lab=CER}
N 1400 670 1360 670 {}
C {lab_pin.sym} 1360 670 0 0 {name=l27 sig_type=std_logic lab=gob}
N 1600 610 1640 610 {}
C {lab_pin.sym} 1640 610 0 1 {name=l28 sig_type=std_logic lab=dwlx}
N 1600 630 1640 630 {}
C {lab_pin.sym} 1640 630 0 1 {name=l29 sig_type=std_logic lab=arm}
N 1480 560 1480 450 {}
N 1520 720 1520 900 {}
N 2000 610 1960 610 {}
C {lab_pin.sym} 1960 610 0 0 {name=l30 sig_type=std_logic lab=tap2}
N 2000 630 1960 630 {}
C {lab_pin.sym} 1960 630 0 0 {name=l31 sig_type=std_logic lab=CER}
N 2000 650 1960 650 {}
C {lab_pin.sym} 1960 650 0 0 {name=l32 sig_type=std_logic lab=WER}
N 2000 670 1960 670 {}
C {lab_pin.sym} 1960 670 0 0 {name=l33 sig_type=std_logic lab=dwlx}
N 2000 690 1960 690 {}
C {lab_pin.sym} 1960 690 0 0 {name=l34 sig_type=std_logic lab=arm}
N 2000 710 1960 710 {}
C {lab_pin.sym} 1960 710 0 0 {name=l35 sig_type=std_logic lab=tap15}
N 2000 730 1960 730 {}
C {lab_pin.sym} 1960 730 0 0 {name=l36 sig_type=std_logic lab=web}
N 2000 750 1960 750 {}
C {lab_pin.sym} 1960 750 0 0 {name=l37 sig_type=std_logic lab=tap13}
N 2000 770 1960 770 {}
C {lab_pin.sym} 1960 770 0 0 {name=l38 sig_type=std_logic lab=tap11}
N 2200 610 2240 610 {}
C {lab_pin.sym} 2240 610 0 1 {name=l39 sig_type=std_logic lab=ISO}
N 2200 630 2240 630 {}
C {lab_pin.sym} 2240 630 0 1 {name=l40 sig_type=std_logic lab=SAE}
N 2200 650 2240 650 {}
C {lab_pin.sym} 2240 650 0 1 {name=l41 sig_type=std_logic lab=WDE}
N 2080 560 2080 450 {}
N 2120 820 2120 900 {}
N -300 -150 2400 -150 {}
C {lab_pin.sym} -300 -150 0 0 {name=l42 sig_type=std_logic lab=VDD}
N -300 260 2400 260 {}
C {lab_pin.sym} -300 260 0 0 {name=l43 sig_type=std_logic lab=VSS}
N -300 450 2400 450 {}
C {lab_pin.sym} -300 450 0 0 {name=l44 sig_type=std_logic lab=VDD}
N -300 900 2400 900 {}
C {lab_pin.sym} -300 900 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {iopin.sym} -380 -150 0 0 {name=p1 lab=VDD}
N -380 -150 -300 -150 {}
C {iopin.sym} -380 260 0 0 {name=p2 lab=VSS}
N -380 260 -300 260 {}
C {ipin.sym} -500 10 0 0 {name=p3 lab=CLK}
N -500 10 -420 10 {}
C {lab_pin.sym} -420 10 0 1 {name=l46 sig_type=std_logic lab=CLK}
C {ipin.sym} -500 330 0 0 {name=p4 lab=CER}
N -500 330 -420 330 {}
C {lab_pin.sym} -420 330 0 1 {name=l47 sig_type=std_logic lab=CER}
C {ipin.sym} -500 370 0 0 {name=p5 lab=WER}
N -500 370 -420 370 {}
C {lab_pin.sym} -420 370 0 1 {name=l48 sig_type=std_logic lab=WER}
C {opin.sym} 2600 10 0 0 {name=p6 lab=ACC}
N 2520 10 2600 10 {}
C {lab_pin.sym} 2520 10 0 0 {name=l49 sig_type=std_logic lab=ACC}
C {opin.sym} 2600 50 0 0 {name=p7 lab=WLEN}
N 2520 50 2600 50 {}
C {lab_pin.sym} 2520 50 0 0 {name=l50 sig_type=std_logic lab=WLEN}
C {opin.sym} 2600 400 0 0 {name=p8 lab=ISO}
N 2520 400 2600 400 {}
C {lab_pin.sym} 2520 400 0 0 {name=l51 sig_type=std_logic lab=ISO}
C {opin.sym} 2600 440 0 0 {name=p9 lab=SAE}
N 2520 440 2600 440 {}
C {lab_pin.sym} 2520 440 0 0 {name=l52 sig_type=std_logic lab=SAE}
C {opin.sym} 2600 480 0 0 {name=p10 lab=WDE}
N 2520 480 2600 480 {}
C {lab_pin.sym} 2520 480 0 0 {name=l53 sig_type=std_logic lab=WDE}
T {one-shot on CLK rising, chain taps SET and WL, replica split
window to the SAE tap, chain tail to RELEASE} -100 -260 0 0 0.15 0.15 {}
