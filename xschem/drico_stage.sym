v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 180 {}
L 4 80 180 -80 180 {}
L 4 -80 180 -80 -100 {}
T {@symname} -60 -130 0 0 0.3 0.3 {}
T {@name} -60 185 0 0 0.2 0.2 {}
L 7 -100 -60 -80 -60 {}
T {INP} -75 -66 0 0 0.2 0.2 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=INP dir=in}
L 7 -100 -20 -80 -20 {}
T {INN} -75 -26 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=INN dir=in}
L 7 80 -60 100 -60 {}
T {OUT} 75 -66 0 1 0.2 0.2 {}
B 5 97.5 -62.5 102.5 -57.5 {name=OUT dir=out}
L 7 0 -120 0 -100 {}
T {VDDIO} 5 -95 0 0 0.2 0.2 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDDIO dir=inout}
L 7 0 180 0 200 {}
T {VSS} 5 162 0 0 0.2 0.2 {}
B 5 -2.5 197.5 2.5 202.5 {name=VSS dir=inout}
L 7 80 -20 100 -20 {}
T {NBIAS} 75 -26 0 1 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=NBIAS dir=out}
L 7 -100 20 -80 20 {}
T {NTAIL} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=NTAIL dir=in}
L 7 80 20 100 20 {}
T {PBIAS} 75 14 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=PBIAS dir=out}
L 7 -100 60 -80 60 {}
T {PTAIL} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=PTAIL dir=in}
L 7 -100 100 -80 100 {}
T {HYS1} -75 94 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=HYS1 dir=in}
L 7 -100 140 -80 140 {}
T {HYS0} -75 134 0 0 0.2 0.2 {}
B 5 -102.5 137.5 -97.5 142.5 {name=HYS0 dir=in}
L 7 80 60 100 60 {}
T {FB} 75 54 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=FB dir=in}
L 7 80 100 100 100 {}
T {FBB} 75 94 0 1 0.2 0.2 {}
B 5 97.5 97.5 102.5 102.5 {name=FBB dir=in}
