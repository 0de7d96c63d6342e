v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -70 80 -70 {}
L 4 -80 70 80 70 {}
L 4 -80 -70 -80 70 {}
L 4 80 -70 80 70 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=A dir=in}
L 4 -100 -30 -80 -30 {}
T {A} -75 -36 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=AB dir=in}
L 4 -100 30 -80 30 {}
T {AB} -75 24 0 0 0.2 0.2 {}
B 5 97.5 -32.5 102.5 -27.5 {name=Y dir=out}
L 4 80 -30 100 -30 {}
T {Y} 65 -36 0 0 0.2 0.2 {}
B 5 -2.5 -92.5 2.5 -87.5 {name=VDD dir=inout}
L 4 0 -90 0 -70 {}
T {VDD} -10 -66 0 0 0.2 0.2 {}
B 5 -2.5 87.5 2.5 92.5 {name=VSS dir=inout}
L 4 0 70 0 90 {}
T {VSS} -10 54 0 0 0.2 0.2 {}
T {@symname} -40 -10 0 0 0.25 0.25 {}
T {@name} 85 -85 0 0 0.2 0.2 {}
