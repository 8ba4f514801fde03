v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -20 80 120 {}
T {@symname} -70 -50 0 0 0.25 0.25 {}
T {@name} -70 -70 0 0 0.2 0.2 {}
L 7 -100 10 -80 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=tap7 dir=in}
T {tap7} -75 4 0 0 0.2 0.2 {}
L 7 -100 30 -80 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=SAE dir=in}
T {SAE} -75 24 0 0 0.2 0.2 {}
L 7 80 10 100 10 {}
B 5 97.5 7.5 102.5 12.5 {name=tap9 dir=out}
T {tap9} 75 4 0 1 0.2 0.2 {}
L 7 80 30 100 30 {}
B 5 97.5 27.5 102.5 32.5 {name=tap11 dir=out}
T {tap11} 75 24 0 1 0.2 0.2 {}
L 7 80 50 100 50 {}
B 5 97.5 47.5 102.5 52.5 {name=tap13 dir=out}
T {tap13} 75 44 0 1 0.2 0.2 {}
L 7 80 70 100 70 {}
B 5 97.5 67.5 102.5 72.5 {name=rel dir=out}
T {rel} 75 64 0 1 0.2 0.2 {}
L 7 80 90 100 90 {}
B 5 97.5 87.5 102.5 92.5 {name=tap15 dir=out}
T {tap15} 75 84 0 1 0.2 0.2 {}
L 7 -20 -40 -20 -20 {}
B 5 -22.5 -42.5 -17.5 -37.5 {name=VDD dir=inout}
T {VDD} -16 -38 0 0 0.2 0.2 {}
L 7 20 120 20 140 {}
B 5 17.5 137.5 22.5 142.5 {name=VSS dir=inout}
T {VSS} 24 122 0 0 0.2 0.2 {}
