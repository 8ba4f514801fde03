v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -20 80 200 {}
T {@symname} -70 -50 0 0 0.25 0.25 {}
T {@name} -70 -70 0 0 0.2 0.2 {}
L 7 -100 10 -80 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=tap2 dir=in}
T {tap2} -75 4 0 0 0.2 0.2 {}
L 7 -100 30 -80 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=CER dir=in}
T {CER} -75 24 0 0 0.2 0.2 {}
L 7 -100 50 -80 50 {}
B 5 -102.5 47.5 -97.5 52.5 {name=WER dir=in}
T {WER} -75 44 0 0 0.2 0.2 {}
L 7 -100 70 -80 70 {}
B 5 -102.5 67.5 -97.5 72.5 {name=dwlx dir=in}
T {dwlx} -75 64 0 0 0.2 0.2 {}
L 7 -100 90 -80 90 {}
B 5 -102.5 87.5 -97.5 92.5 {name=arm dir=in}
T {arm} -75 84 0 0 0.2 0.2 {}
L 7 -100 110 -80 110 {}
B 5 -102.5 107.5 -97.5 112.5 {name=tap15 dir=in}
T {tap15} -75 104 0 0 0.2 0.2 {}
L 7 -100 130 -80 130 {}
B 5 -102.5 127.5 -97.5 132.5 {name=web dir=in}
T {web} -75 124 0 0 0.2 0.2 {}
L 7 -100 150 -80 150 {}
B 5 -102.5 147.5 -97.5 152.5 {name=tap13 dir=in}
T {tap13} -75 144 0 0 0.2 0.2 {}
L 7 -100 170 -80 170 {}
B 5 -102.5 167.5 -97.5 172.5 {name=tap11 dir=in}
T {tap11} -75 164 0 0 0.2 0.2 {}
L 7 80 10 100 10 {}
B 5 97.5 7.5 102.5 12.5 {name=ISO dir=out}
T {ISO} 75 4 0 1 0.2 0.2 {}
L 7 80 30 100 30 {}
B 5 97.5 27.5 102.5 32.5 {name=SAE dir=out}
T {SAE} 75 24 0 1 0.2 0.2 {}
L 7 80 50 100 50 {}
B 5 97.5 47.5 102.5 52.5 {name=WDE dir=out}
T {WDE} 75 44 0 1 0.2 0.2 {}
L 7 -20 -40 -20 -20 {}
B 5 -22.5 -42.5 -17.5 -37.5 {name=VDD dir=inout}
T {VDD} -16 -38 0 0 0.2 0.2 {}
L 7 20 200 20 220 {}
B 5 17.5 217.5 22.5 222.5 {name=VSS dir=inout}
T {VSS} 24 202 0 0 0.2 0.2 {}
