v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -20 80 60 {}
T {@symname} -70 -50 0 0 0.25 0.25 {}
T {@name} -70 -70 0 0 0.2 0.2 {}
L 7 -100 10 -80 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=go dir=in}
T {go} -75 4 0 0 0.2 0.2 {}
L 7 80 10 100 10 {}
B 5 97.5 7.5 102.5 12.5 {name=tap2 dir=out}
T {tap2} 75 4 0 1 0.2 0.2 {}
L 7 80 30 100 30 {}
B 5 97.5 27.5 102.5 32.5 {name=tap4 dir=out}
T {tap4} 75 24 0 1 0.2 0.2 {}
L 7 -20 -40 -20 -20 {}
B 5 -22.5 -42.5 -17.5 -37.5 {name=VDD dir=inout}
T {VDD} -16 -38 0 0 0.2 0.2 {}
L 7 20 60 20 80 {}
B 5 17.5 77.5 22.5 82.5 {name=VSS dir=inout}
T {VSS} 24 62 0 0 0.2 0.2 {}
