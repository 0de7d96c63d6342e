v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -420 -120 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -60 0 0 {name=p1 lab=A}
C {devices/ipin.sym} -400 -20 0 0 {name=p2 lab=AB}
C {devices/opin.sym} -380 20 0 0 {name=p3 lab=Y}
C {devices/iopin.sym} -400 60 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -400 100 0 0 {name=p5 lab=VSS}
T {DOWN SHIFTER} -60 -160 0 0 0.3 0.3 {}
T {hv NMOS pull-downs only, one on each polarity, gates on the full VDDIO swing. The lv PMOS pair M5 and M6 pulls the other node up and holds both while A and AB are both low.} -60 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=0.45u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {W 5u: wins against M5 with room to spare, 0.35 ns at ss_hot; wider buys little and loads the combiner} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=M2 l=0.45u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l5 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=AB}
C {devices/lab_pin.sym} 320 30 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {equal to M1} 240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 160 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 130 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 160 0 0 {name=l18 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 20 190 0 1 {name=l19 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 20 160 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {W 2u: pulls the released node up once the other falls; 2.5u loses the overlap fight at ss_hot} -60 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 160 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 130 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 160 0 0 {name=l22 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 320 190 0 1 {name=l23 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 320 160 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {equal to M5} 240 210 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 160 0 0 {name=C1 m=1 value=1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 600 130 0 1 {name=l25 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 600 190 0 1 {name=l26 sig_type=std_logic lab=VSS}
T {wire load, estimated} 620 150 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 160 0 0 {name=C2 m=1 value=1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 900 130 0 1 {name=l27 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 900 190 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {wire load, estimated} 920 150 0 0 0.2 0.2 {}
T {MERGE OF X AND XB} -60 320 0 0 0.3 0.3 {}
T {Z changes only when XB and NX agree, so every Y edge waits for the later of the two lv edges. When A and AB overlap or underlap, X and XB each copy one input's two edges, and the merge takes the matching edge of both. NX adds one inverter to the X path. The C-element inputs on XB are sized larger than the NX inverter on X to balance it.} -60 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 480 0 0 {name=M7 l=0.13u w=3.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 450 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 480 0 0 {name=l30 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 20 510 0 1 {name=l31 sig_type=std_logic lab=NX}
C {devices/lab_pin.sym} 20 480 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {W 3.4u: NX rises ahead of XB} -60 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 640 0 0 {name=M8 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 610 0 1 {name=l33 sig_type=std_logic lab=NX}
C {devices/lab_pin.sym} -20 640 0 0 {name=l34 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 20 670 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 640 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {W 1.4u: NX fall after X rises, sets the split} -60 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 480 0 0 {name=M9 l=0.13u w=9.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 450 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 480 0 0 {name=l38 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 320 510 0 1 {name=l39 sig_type=std_logic lab=ZP}
C {devices/lab_pin.sym} 320 480 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {W 9.6u: two PMOS in series pull Z up} 240 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 480 0 0 {name=M10 l=0.13u w=3.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 450 0 1 {name=l41 sig_type=std_logic lab=ZP}
C {devices/lab_pin.sym} 580 480 0 0 {name=l42 sig_type=std_logic lab=NX}
C {devices/lab_pin.sym} 620 510 0 1 {name=l43 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 620 480 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {W 3.8u: late input of the pull-up on the falling Y edge} 540 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 640 0 0 {name=M11 l=0.13u w=2.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 610 0 1 {name=l45 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 280 640 0 0 {name=l46 sig_type=std_logic lab=NX}
C {devices/lab_pin.sym} 320 670 0 1 {name=l47 sig_type=std_logic lab=ZN}
C {devices/lab_pin.sym} 320 640 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {W 2.2u: stack pull-down for Z} 240 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 640 0 0 {name=M12 l=0.13u w=3.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 610 0 1 {name=l49 sig_type=std_logic lab=ZN}
C {devices/lab_pin.sym} 580 640 0 0 {name=l50 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 620 670 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 640 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {W 3.1u: late input of the pull-down on the rising Y edge} 540 690 0 0 0.2 0.2 {}
T {KEEPER AND DRIVER} -60 800 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=M13 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 900 0 0 {name=l54 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 20 930 0 1 {name=l55 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 20 900 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {L 1u: holds Z while the C-element inputs disagree} -60 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1060 0 0 {name=M14 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l57 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} -20 1060 0 0 {name=l58 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 20 1090 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1060 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {equal to M13} -60 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 900 0 0 {name=M15 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 870 0 1 {name=l61 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 900 0 0 {name=l62 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 320 930 0 1 {name=l63 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 320 900 0 1 {name=l64 sig_type=std_logic lab=VDD}
T {W 2.5u: 27 fF load in 100 ps 20-80% at ss_hot} 240 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1060 0 0 {name=M16 l=0.13u w=2.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 1030 0 1 {name=l65 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 280 1060 0 0 {name=l66 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 320 1090 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 1060 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {W 2.9u: falling Y edge matched to the rising one after the merge} 240 1110 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 900 0 0 {name=C3 m=1 value=1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 600 870 0 1 {name=l69 sig_type=std_logic lab=NX}
C {devices/lab_pin.sym} 600 930 0 1 {name=l70 sig_type=std_logic lab=VSS}
T {wire load, estimated} 620 890 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 900 0 0 {name=C4 m=1 value=1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 900 870 0 1 {name=l71 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 900 930 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {wire load, estimated} 920 890 0 0 0.2 0.2 {}
