v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -20 80 140 {}
T {@symname} -70 -40 0 0 0.3 0.3 {}
T {@name} -70 -60 0 0 0.2 0.2 {}
L 7 -100 10 -80 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=CLK dir=in}
T {CLK} -75 4 0 0 0.2 0.2 {}
L 7 -100 30 -80 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=CER dir=in}
T {CER} -75 24 0 0 0.2 0.2 {}
L 7 -100 50 -80 50 {}
B 5 -102.5 47.5 -97.5 52.5 {name=WER dir=in}
T {WER} -75 44 0 0 0.2 0.2 {}
L 7 80 10 100 10 {}
B 5 97.5 7.5 102.5 12.5 {name=ACC dir=out}
T {ACC} 75 4 0 1 0.2 0.2 {}
L 7 80 30 100 30 {}
B 5 97.5 27.5 102.5 32.5 {name=WLEN dir=out}
T {WLEN} 75 24 0 1 0.2 0.2 {}
L 7 80 50 100 50 {}
B 5 97.5 47.5 102.5 52.5 {name=ISO dir=out}
T {ISO} 75 44 0 1 0.2 0.2 {}
L 7 80 70 100 70 {}
B 5 97.5 67.5 102.5 72.5 {name=SAE dir=out}
T {SAE} 75 64 0 1 0.2 0.2 {}
L 7 80 90 100 90 {}
B 5 97.5 87.5 102.5 92.5 {name=WDE dir=out}
T {WDE} 75 84 0 1 0.2 0.2 {}
L 7 -20 -20 -20 -40 {}
B 5 -22.5 -42.5 -17.5 -37.5 {name=VDD dir=inout}
T {VDD} -16 -38 0 0 0.2 0.2 {}
L 7 20 140 20 160 {}
B 5 17.5 157.5 22.5 162.5 {name=VSS dir=inout}
T {VSS} 24 142 0 0 0.2 0.2 {}
