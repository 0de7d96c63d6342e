v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DOWN SHIFTER} 40 -420 0 0 0.3 0.3 {}
T {hv NMOS pull-downs only, one on each
polarity, gates on the full VDDIO swing.
The lv PMOS pair M5 and M6 pulls the other
node up and holds both while A and AB
are both low.} 40 -390 0 0 0.2 0.2 {}
T {MERGE OF X AND XB} 520 -420 0 0 0.3 0.3 {}
T {Z changes only when XB and NX agree, so every
Y edge waits for the later of the two lv edges.
When A and AB overlap or underlap, X and XB each
copy one input's two edges, and the merge takes
the matching edge of both. NX adds one inverter
to the X path, so the C-element inputs on XB are
sized larger than the NX inverter to balance it.} 520 -390 0 0 0.2 0.2 {}
T {KEEPER AND DRIVER} 1040 -420 0 0 0.3 0.3 {}
T {M13 and M14 hold Z while the
C-element inputs disagree.} 1040 -390 0 0 0.2 0.2 {}
C {devices/iopin.sym} -40 -260 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -40 360 0 0 {name=p5 lab=VSS}
C {devices/ipin.sym} 20 200 0 0 {name=p1 lab=A}
C {devices/ipin.sym} 220 200 0 0 {name=p2 lab=AB}
C {devices/opin.sym} 1440 20 0 0 {name=p3 lab=Y}
N -40 -260 120 -260 {lab=VDD}
N 120 -260 320 -260 {lab=VDD}
N 320 -260 580 -260 {lab=VDD}
N 580 -260 820 -260 {lab=VDD}
N 820 -260 1080 -260 {lab=VDD}
N 1080 -260 1320 -260 {lab=VDD}
N -40 360 120 360 {lab=VSS}
N 120 360 160 360 {lab=VSS}
N 160 360 320 360 {lab=VSS}
N 320 360 380 360 {lab=VSS}
N 380 360 580 360 {lab=VSS}
N 580 360 640 360 {lab=VSS}
N 640 360 820 360 {lab=VSS}
N 820 360 900 360 {lab=VSS}
N 900 360 1080 360 {lab=VSS}
N 1080 360 1320 360 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -160 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 120 -160 0 1 {name=l1 sig_type=std_logic lab=VDD}
T {W 2u: pulls the released node up;
2.5u loses the overlap fight
at ss_hot} 130 -115 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -160 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -160 0 1 {name=l2 sig_type=std_logic lab=VDD}
T {equal to M5} 330 -115 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 200 0 0 {name=M1 l=0.45u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 200 0 1 {name=l3 sig_type=std_logic lab=VSS}
T {W 5u: beats M5 with margin,
0.35 ns at ss_hot; wider
loads the combiner} 130 240 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 200 0 0 {name=M2 l=0.45u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 200 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {equal to M1} 330 240 0 0 0.12 0.12 {}
N 120 -260 120 -190 {lab=VDD}
N 320 -260 320 -190 {lab=VDD}
N 120 230 120 360 {lab=VSS}
N 320 230 320 360 {lab=VSS}
N 20 200 80 200 {lab=A}
N 220 200 280 200 {lab=AB}
N 120 -130 120 -60 {lab=X}
N 120 -60 120 20 {lab=X}
N 120 20 120 140 {lab=X}
N 120 140 120 170 {lab=X}
N 260 -160 280 -160 {lab=X}
N 260 -160 260 -60 {lab=X}
N 120 -60 260 -60 {lab=X}
N 320 -130 320 -100 {lab=XB}
N 320 -100 320 60 {lab=XB}
N 320 60 320 140 {lab=XB}
N 320 140 320 170 {lab=XB}
N 60 -160 80 -160 {lab=XB}
N 60 -160 60 -100 {lab=XB}
N 60 -100 320 -100 {lab=XB}
C {devices/capa.sym} 160 290 0 0 {name=C1 m=1 value=1f footprint=1206 device="wire load"}
T {wire load,
estimated} 170 280 0 0 0.15 0.15 {}
N 120 140 160 140 {lab=X}
N 160 140 160 260 {lab=X}
N 160 320 160 360 {lab=VSS}
C {devices/capa.sym} 380 290 0 0 {name=C2 m=1 value=1f footprint=1206 device="wire load"}
T {wire load,
estimated} 390 280 0 0 0.15 0.15 {}
N 320 140 380 140 {lab=XB}
N 380 140 380 260 {lab=XB}
N 380 320 380 360 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -160 0 0 {name=M7 l=0.13u w=3.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 580 -160 0 1 {name=l5 sig_type=std_logic lab=VDD}
T {W 3.4u: NX rises
ahead of XB} 590 -115 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 200 0 0 {name=M8 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 200 0 1 {name=l6 sig_type=std_logic lab=VSS}
T {W 1.4u: NX fall
sets the split} 590 240 0 0 0.12 0.12 {}
N 580 -260 580 -190 {lab=VDD}
N 580 230 580 360 {lab=VSS}
N 120 20 540 20 {lab=X}
N 540 -160 540 20 {lab=X}
N 540 20 540 200 {lab=X}
N 580 -130 580 -40 {lab=NX}
N 580 -40 580 100 {lab=NX}
N 580 100 580 170 {lab=NX}
C {devices/capa.sym} 640 290 0 0 {name=C3 m=1 value=1f footprint=1206 device="wire load"}
T {wire load,
estimated} 650 280 0 0 0.15 0.15 {}
N 580 100 640 100 {lab=NX}
N 640 100 640 260 {lab=NX}
N 640 320 640 360 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -180 0 0 {name=M9 l=0.13u w=9.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -180 0 1 {name=l7 sig_type=std_logic lab=VDD}
T {W 9.6u: two PMOS
in series pull Z up} 830 -140 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -80 0 0 {name=M10 l=0.13u w=3.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -80 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {W 3.8u: late input,
falling Y edge} 830 -40 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=M11 l=0.13u w=2.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 100 0 1 {name=l9 sig_type=std_logic lab=VSS}
T {W 2.2u: stack
pull-down for Z} 830 140 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=M12 l=0.13u w=3.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 200 0 1 {name=l10 sig_type=std_logic lab=VSS}
T {W 3.1u: late input,
rising Y edge} 830 240 0 0 0.12 0.12 {}
N 820 -260 820 -210 {lab=VDD}
N 820 -150 820 -110 {lab=ZP}
N 820 130 820 170 {lab=ZN}
N 820 230 820 360 {lab=VSS}
N 580 -40 760 -40 {lab=NX}
N 760 -80 760 -40 {lab=NX}
N 760 -40 760 100 {lab=NX}
N 760 -80 780 -80 {lab=NX}
N 760 100 780 100 {lab=NX}
N 320 60 740 60 {lab=XB}
N 740 -180 740 60 {lab=XB}
N 740 60 740 200 {lab=XB}
N 740 -180 780 -180 {lab=XB}
N 740 200 780 200 {lab=XB}
N 820 -50 820 20 {lab=Z}
N 820 20 820 70 {lab=Z}
N 820 20 900 20 {lab=Z}
N 900 20 1040 20 {lab=Z}
C {devices/capa.sym} 900 290 0 0 {name=C4 m=1 value=1f footprint=1206 device="wire load"}
T {wire load,
estimated} 910 280 0 0 0.15 0.15 {}
N 900 20 900 260 {lab=Z}
N 900 320 900 360 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 -160 0 0 {name=M15 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1080 -160 0 1 {name=l11 sig_type=std_logic lab=VDD}
T {W 2.5u: 27 fF in 100 ps
20-80% at ss_hot} 1090 -115 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 200 0 0 {name=M16 l=0.13u w=2.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1080 200 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {W 2.9u: falling Y
matched to rising} 1090 240 0 0 0.12 0.12 {}
N 1080 -260 1080 -190 {lab=VDD}
N 1080 230 1080 360 {lab=VSS}
N 1040 -160 1040 -100 {lab=Z}
N 1040 -100 1040 20 {lab=Z}
N 1040 20 1040 200 {lab=Z}
N 1080 -130 1080 20 {lab=Y}
N 1080 20 1080 170 {lab=Y}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 -160 0 1 {name=M13 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 -160 0 0 {name=l13 sig_type=std_logic lab=VDD}
T {L 1u: weak
keeper} 1390 -140 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 200 0 1 {name=M14 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 200 0 0 {name=l14 sig_type=std_logic lab=VSS}
T {equal to M13} 1390 230 0 0 0.12 0.12 {}
N 1320 -260 1320 -190 {lab=VDD}
N 1320 230 1320 360 {lab=VSS}
N 1320 -130 1320 -100 {lab=Z}
N 1320 -100 1320 170 {lab=Z}
N 1040 -100 1320 -100 {lab=Z}
N 1080 20 1380 20 {lab=Y}
N 1380 20 1440 20 {lab=Y}
N 1360 -160 1380 -160 {lab=Y}
N 1380 -160 1380 20 {lab=Y}
N 1380 20 1380 200 {lab=Y}
N 1360 200 1380 200 {lab=Y}
C {devices/lab_wire.sym} 120 20 0 0 {name=l15 sig_type=std_logic lab=X}
C {devices/lab_wire.sym} 320 60 0 0 {name=l16 sig_type=std_logic lab=XB}
C {devices/lab_wire.sym} 660 -40 0 0 {name=l17 sig_type=std_logic lab=NX}
C {devices/lab_wire.sym} 900 20 0 0 {name=l18 sig_type=std_logic lab=Z}
C {devices/lab_wire.sym} 820 -130 0 0 {name=l19 sig_type=std_logic lab=ZP}
C {devices/lab_wire.sym} 820 150 0 0 {name=l20 sig_type=std_logic lab=ZN}
