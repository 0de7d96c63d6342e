v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {WEAK LATCH ON A AND B} 200 -460 0 0 0.3 0.3 {}
T {Each latch inverter is starved by a long device with its
gate on a rail. The hold current stays near 3 uA at ss_cold,
about 7% of one stage's drive, so the pin-referred hysteresis
stays under 10 mV and the input devices on A and B stay small.} 200 -430 0 0 0.2 0.2 {}
T {SQUARING INVERTERS} 840 -460 0 0 0.3 0.3 {}
T {Y is taken from B and YB from A, so Y follows A
and each output edge is made by one stage's edge.
Both inverters carry one lsdrv input each.} 840 -430 0 0 0.2 0.2 {}
C {devices/iopin.sym} 40 -300 0 0 {name=p5 lab=VDDIO}
C {devices/iopin.sym} 40 400 0 0 {name=p6 lab=VSS}
C {devices/ipin.sym} 100 20 0 0 {name=p1 lab=A}
C {devices/ipin.sym} 100 140 0 0 {name=p2 lab=B}
C {devices/opin.sym} 1400 -20 0 0 {name=p4 lab=YB}
C {devices/opin.sym} 1400 80 0 0 {name=p3 lab=Y}
N 40 -300 320 -300 {lab=VDDIO}
N 320 -300 600 -300 {lab=VDDIO}
N 600 -300 920 -300 {lab=VDDIO}
N 920 -300 1220 -300 {lab=VDDIO}
N 40 400 320 400 {lab=VSS}
N 320 400 600 400 {lab=VSS}
N 600 400 920 400 {lab=VSS}
N 920 400 1220 400 {lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -200 0 0 {name=M4 l=3.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l2 sig_type=std_logic lab=VDDIO}
T {L 3.5u: hold current
equal to M2's, latch
centred on VDDIO/2} 330 -170 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -100 0 0 {name=M3 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -100 0 1 {name=l3 sig_type=std_logic lab=VDDIO}
T {minimum, under
1 fF on B} 330 -70 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 200 0 0 {name=M1 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 200 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {minimum, under
1 fF on B} 330 230 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 300 0 0 {name=M2 l=14u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 300 0 0 {name=l5 sig_type=std_logic lab=VDDIO}
C {devices/lab_pin.sym} 320 300 0 1 {name=l6 sig_type=std_logic lab=VSS}
T {L 14u: about 3 uA
at ss_cold} 330 330 0 0 0.12 0.12 {}
N 320 -300 320 -230 {lab=VDDIO}
N 320 -170 320 -130 {lab=SP1}
N 320 -70 320 20 {lab=A}
N 320 20 320 170 {lab=A}
N 320 230 320 270 {lab=SN1}
N 320 330 320 400 {lab=VSS}
N 260 -100 280 -100 {lab=B}
N 260 200 280 200 {lab=B}
N 260 -100 260 80 {lab=B}
N 260 80 260 140 {lab=B}
N 260 140 260 200 {lab=B}
N 100 20 320 20 {lab=A}
N 100 140 260 140 {lab=B}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 -200 0 1 {name=M8 l=3.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 640 -200 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 600 -200 0 0 {name=l8 sig_type=std_logic lab=VDDIO}
T {equal to M4} 680 -170 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 -100 0 1 {name=M7 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 600 -100 0 0 {name=l9 sig_type=std_logic lab=VDDIO}
T {equal to M3} 680 -70 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 200 0 1 {name=M5 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 600 200 0 0 {name=l10 sig_type=std_logic lab=VSS}
T {equal to M1} 680 230 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 300 0 1 {name=M6 l=14u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 640 300 0 1 {name=l11 sig_type=std_logic lab=VDDIO}
C {devices/lab_pin.sym} 600 300 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {equal to M2} 680 330 0 0 0.12 0.12 {}
N 600 -300 600 -230 {lab=VDDIO}
N 600 -170 600 -130 {lab=SP2}
N 600 -70 600 80 {lab=B}
N 600 80 600 140 {lab=B}
N 600 140 600 170 {lab=B}
N 600 230 600 270 {lab=SN2}
N 600 330 600 400 {lab=VSS}
N 640 -100 660 -100 {lab=A}
N 640 200 660 200 {lab=A}
N 660 -100 660 20 {lab=A}
N 660 20 660 200 {lab=A}
N 260 80 600 80 {lab=B}
N 320 20 660 20 {lab=A}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -100 0 0 {name=M11 l=0.4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -100 0 1 {name=l13 sig_type=std_logic lab=VDDIO}
T {3 times M12: trip within
0.1 V of VDDIO/2
at every corner} 930 -70 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 200 0 0 {name=M12 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 200 0 1 {name=l14 sig_type=std_logic lab=VSS}
T {W 1u: 12 fF of lsdrv
input and wire; 1.5u gains
35 ps for 70 uA at tt} 930 230 0 0 0.12 0.12 {}
N 920 -300 920 -130 {lab=VDDIO}
N 920 230 920 400 {lab=VSS}
N 880 -100 860 -100 {lab=B}
N 880 200 860 200 {lab=B}
N 860 -100 860 140 {lab=B}
N 860 140 860 200 {lab=B}
N 600 140 860 140 {lab=B}
N 920 -70 920 80 {lab=Y}
N 920 80 920 170 {lab=Y}
N 920 80 1400 80 {lab=Y}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -100 0 0 {name=M9 l=0.4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -100 0 1 {name=l15 sig_type=std_logic lab=VDDIO}
T {equal to M11} 1230 -70 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 200 0 0 {name=M10 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {equal to M12} 1230 230 0 0 0.12 0.12 {}
N 1220 -300 1220 -130 {lab=VDDIO}
N 1220 230 1220 400 {lab=VSS}
N 1180 -100 1160 -100 {lab=A}
N 1180 200 1160 200 {lab=A}
N 1160 -100 1160 20 {lab=A}
N 1160 20 1160 200 {lab=A}
N 660 20 1160 20 {lab=A}
N 1220 -70 1220 -20 {lab=YB}
N 1220 -20 1220 170 {lab=YB}
N 1220 -20 1400 -20 {lab=YB}
C {devices/lab_wire.sym} 320 -150 0 0 {name=l17 sig_type=std_logic lab=SP1}
C {devices/lab_wire.sym} 320 250 0 0 {name=l18 sig_type=std_logic lab=SN1}
C {devices/lab_wire.sym} 600 -150 0 0 {name=l19 sig_type=std_logic lab=SP2}
C {devices/lab_wire.sym} 600 250 0 0 {name=l20 sig_type=std_logic lab=SN2}
