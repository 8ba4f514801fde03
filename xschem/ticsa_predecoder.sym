v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -50 -80 -50 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=A0 dir=in}
T {A0} -75 -56 0 0 0.2 0.2 {}
L 4 -100 -30 -80 -30 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=A1 dir=in}
T {A1} -75 -36 0 0 0.2 0.2 {}
L 4 80 -50 100 -50 {}
B 5 97.5 -52.5 102.5 -47.5 {name=P0 dir=out}
T {P0} 75 -56 0 1 0.2 0.2 {}
L 4 80 -30 100 -30 {}
B 5 97.5 -32.5 102.5 -27.5 {name=P1 dir=out}
T {P1} 75 -36 0 1 0.2 0.2 {}
L 4 80 -10 100 -10 {}
B 5 97.5 -12.5 102.5 -7.5 {name=P2 dir=out}
T {P2} 75 -16 0 1 0.2 0.2 {}
L 4 80 10 100 10 {}
B 5 97.5 7.5 102.5 12.5 {name=P3 dir=out}
T {P3} 75 4 0 1 0.2 0.2 {}
L 4 80 30 100 30 {}
B 5 97.5 27.5 102.5 32.5 {name=VDD dir=inout}
T {VDD} 75 24 0 1 0.2 0.2 {}
L 4 80 50 100 50 {}
B 5 97.5 47.5 102.5 52.5 {name=VSS dir=inout}
T {VSS} 75 44 0 1 0.2 0.2 {}
P 4 5 -80 -70 80 -70 80 70 -80 70 -80 -70 {}
T {@symname} 0 75 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -95 0 0 0.2 0.2 {hcenter=true}
