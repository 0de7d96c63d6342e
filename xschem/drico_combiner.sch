v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -420 -120 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -60 0 0 {name=p1 lab=A}
C {devices/ipin.sym} -400 -20 0 0 {name=p2 lab=B}
C {devices/opin.sym} -380 20 0 0 {name=p3 lab=Y}
C {devices/opin.sym} -380 60 0 0 {name=p4 lab=YB}
C {devices/iopin.sym} -400 100 0 0 {name=p5 lab=VDDIO}
C {devices/iopin.sym} -400 140 0 0 {name=p6 lab=VSS}
T {WEAK LATCH ON A AND B} -60 -160 0 0 0.3 0.3 {}
T {Each latch inverter is starved by a long device with its gate on a rail. The hold current stays near 3 uA at ss_cold, about 7% of one stage's drive, so the pin-referred hysteresis stays under 10 mV and the input devices on A and B stay small.} -60 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=SN1}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {W 0.3u L 0.45u: minimum, under 1 fF on B} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 160 0 0 {name=M2 l=14u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 130 0 1 {name=l5 sig_type=std_logic lab=SN1}
C {devices/lab_pin.sym} -20 160 0 0 {name=l6 sig_type=std_logic lab=VDDIO}
C {devices/lab_pin.sym} 20 190 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 160 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {L 14u: starves the pull-down to about 3 uA at ss_cold} -60 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=M3 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l9 sig_type=std_logic lab=SP1}
C {devices/lab_pin.sym} 280 0 0 0 {name=l10 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 320 30 0 1 {name=l11 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 320 0 0 1 {name=l12 sig_type=std_logic lab=VDDIO}
T {W 0.3u L 0.4u: minimum, under 1 fF on B} 240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 160 0 0 {name=M4 l=3.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 130 0 1 {name=l13 sig_type=std_logic lab=VDDIO}
C {devices/lab_pin.sym} 280 160 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 190 0 1 {name=l15 sig_type=std_logic lab=SP1}
C {devices/lab_pin.sym} 320 160 0 1 {name=l16 sig_type=std_logic lab=VDDIO}
T {L 3.5u: pull-up hold current equal to M2's, latch centred on VDDIO/2} 240 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=M5 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l17 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 580 0 0 0 {name=l18 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 620 30 0 1 {name=l19 sig_type=std_logic lab=SN2}
C {devices/lab_pin.sym} 620 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {equal to M1} 540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 160 0 0 {name=M6 l=14u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 130 0 1 {name=l21 sig_type=std_logic lab=SN2}
C {devices/lab_pin.sym} 580 160 0 0 {name=l22 sig_type=std_logic lab=VDDIO}
C {devices/lab_pin.sym} 620 190 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 160 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {equal to M2} 540 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=M7 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l25 sig_type=std_logic lab=SP2}
C {devices/lab_pin.sym} 880 0 0 0 {name=l26 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 920 30 0 1 {name=l27 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 920 0 0 1 {name=l28 sig_type=std_logic lab=VDDIO}
T {equal to M3} 840 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 160 0 0 {name=M8 l=3.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 130 0 1 {name=l29 sig_type=std_logic lab=VDDIO}
C {devices/lab_pin.sym} 880 160 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 190 0 1 {name=l31 sig_type=std_logic lab=SP2}
C {devices/lab_pin.sym} 920 160 0 1 {name=l32 sig_type=std_logic lab=VDDIO}
T {equal to M4} 840 210 0 0 0.2 0.2 {}
T {SQUARING INVERTERS} -60 320 0 0 0.3 0.3 {}
T {YB is taken from A and Y from B, so Y follows A and each output edge is made by one stage's edge. Both inverters carry one lsdrv input each.} -60 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 450 0 0 {name=M9 l=0.4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 420 0 1 {name=l33 sig_type=std_logic lab=VDDIO}
C {devices/lab_pin.sym} -20 450 0 0 {name=l34 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 20 480 0 1 {name=l35 sig_type=std_logic lab=YB}
C {devices/lab_pin.sym} 20 450 0 1 {name=l36 sig_type=std_logic lab=VDDIO}
T {W 3u: trip within 0.1 V of VDDIO/2 at every corner} -60 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 610 0 0 {name=M10 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 580 0 1 {name=l37 sig_type=std_logic lab=YB}
C {devices/lab_pin.sym} -20 610 0 0 {name=l38 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 20 640 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 610 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {W 1u: drives 12 fF of lsdrv input and wire, A input near 10 fF in all} -60 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 450 0 0 {name=M11 l=0.4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 420 0 1 {name=l41 sig_type=std_logic lab=VDDIO}
C {devices/lab_pin.sym} 280 450 0 0 {name=l42 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 320 480 0 1 {name=l43 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 320 450 0 1 {name=l44 sig_type=std_logic lab=VDDIO}
T {equal to M9} 240 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 610 0 0 {name=M12 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 580 0 1 {name=l45 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 280 610 0 0 {name=l46 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 320 640 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 610 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {equal to M10} 240 660 0 0 0.2 0.2 {}
