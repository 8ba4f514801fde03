v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -20 80 100 {}
T {@symname} -70 -50 0 0 0.25 0.25 {}
T {@name} -70 -70 0 0 0.2 0.2 {}
L 7 -100 10 -80 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=WLEN dir=in}
T {WLEN} -75 4 0 0 0.2 0.2 {}
L 7 -100 30 -80 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=web dir=in}
T {web} -75 24 0 0 0.2 0.2 {}
L 7 -100 50 -80 50 {}
B 5 -102.5 47.5 -97.5 52.5 {name=CER dir=in}
T {CER} -75 44 0 0 0.2 0.2 {}
L 7 -100 70 -80 70 {}
B 5 -102.5 67.5 -97.5 72.5 {name=gob dir=in}
T {gob} -75 64 0 0 0.2 0.2 {}
L 7 80 10 100 10 {}
B 5 97.5 7.5 102.5 12.5 {name=dwlx dir=out}
T {dwlx} 75 4 0 1 0.2 0.2 {}
L 7 80 30 100 30 {}
B 5 97.5 27.5 102.5 32.5 {name=arm dir=out}
T {arm} 75 24 0 1 0.2 0.2 {}
L 7 -20 -40 -20 -20 {}
B 5 -22.5 -42.5 -17.5 -37.5 {name=VDD dir=inout}
T {VDD} -16 -38 0 0 0.2 0.2 {}
L 7 20 100 20 120 {}
B 5 17.5 117.5 22.5 122.5 {name=VSS dir=inout}
T {VSS} 24 102 0 0 0.2 0.2 {}
