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
B 5 -102.5 -52.5 -97.5 -47.5 {name=INP dir=inout}
L 4 -100 -50 -80 -50 {}
T {INP} -75 -56 0 0 0.2 0.2 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=INN dir=inout}
L 4 -100 -30 -80 -30 {}
T {INN} -75 -36 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=TERM_EN dir=in}
L 4 -100 10 -80 10 {}
T {TERM_EN} -75 4 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=ACC_EN dir=in}
L 4 -100 30 -80 30 {}
T {ACC_EN} -75 24 0 0 0.2 0.2 {}
B 5 -2.5 -92.5 2.5 -87.5 {name=VDDIO dir=inout}
L 4 0 -90 0 -70 {}
T {VDDIO} -15 -66 0 0 0.2 0.2 {}
B 5 -2.5 87.5 2.5 92.5 {name=VSS dir=inout}
L 4 0 70 0 90 {}
T {VSS} -10 54 0 0 0.2 0.2 {}
T {@symname} 5 -20 0 0 0.25 0.25 {}
T {@name} 85 -85 0 0 0.2 0.2 {}
