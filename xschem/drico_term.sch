v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -420 -120 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -60 0 0 {name=p1 lab=INP}
C {devices/iopin.sym} -400 -20 0 0 {name=p2 lab=INN}
C {devices/ipin.sym} -400 20 0 0 {name=p3 lab=TERM_EN}
C {devices/ipin.sym} -400 60 0 0 {name=p4 lab=ACC_EN}
C {devices/iopin.sym} -400 100 0 0 {name=p5 lab=VDDIO}
C {devices/iopin.sym} -400 140 0 0 {name=p6 lab=VSS}
T {TERMINATION AND SWITCH} -60 -120 0 0 0.3 0.3 {}
T {Switch PMOS wells sit on CENTRE, which follows the input common mode, so body effect cannot close the switch near 1.4 V on 2.5 V. M7 parks the wells on VDDIO while the termination is off.} -60 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=20u l=3.1u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=TERMP}
T {w 20u l 3.1u: 44 ohm, 100 ohm total centred over corners} -60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=R2 w=20u l=3.1u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 170 0 0 {name=l3 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 0 230 0 0 {name=l4 sig_type=std_logic lab=TERMN}
T {equal to R1} -60 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=M1 l=0.45u w=210u ng=21 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l5 sig_type=std_logic lab=TERMP}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=TERM_EN}
C {devices/lab_pin.sym} 320 30 0 1 {name=l7 sig_type=std_logic lab=TERMN}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {W 210u ng 21: carries the low common mode, odd ng keeps TERMP and TERMN equal} 220 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 0 0 0 {name=M2 l=0.4u w=710u ng=71 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l9 sig_type=std_logic lab=TERMP}
C {devices/lab_pin.sym} 680 0 0 0 {name=l10 sig_type=std_logic lab=TERM_ENB}
C {devices/lab_pin.sym} 720 30 0 1 {name=l11 sig_type=std_logic lab=TERMN}
C {devices/lab_pin.sym} 720 0 0 1 {name=l12 sig_type=std_logic lab=CENTRE}
T {W 710u ng 71: switch at most 18 ohm at ss_hot, 1.4 to 1.5 V common mode} 620 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 200 0 0 {name=M3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 170 0 1 {name=l13 sig_type=std_logic lab=TERMP}
C {devices/lab_pin.sym} 280 200 0 0 {name=l14 sig_type=std_logic lab=TERM_EN}
C {devices/lab_pin.sym} 320 230 0 1 {name=l15 sig_type=std_logic lab=CENTRE}
C {devices/lab_pin.sym} 320 200 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {W 1u: holds CENTRE at low common mode, no signal current} 220 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 400 0 0 {name=M4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 370 0 1 {name=l17 sig_type=std_logic lab=TERMN}
C {devices/lab_pin.sym} 280 400 0 0 {name=l18 sig_type=std_logic lab=TERM_EN}
C {devices/lab_pin.sym} 320 430 0 1 {name=l19 sig_type=std_logic lab=CENTRE}
C {devices/lab_pin.sym} 320 400 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {equal to M3} 220 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 200 0 0 {name=M5 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 170 0 1 {name=l21 sig_type=std_logic lab=TERMP}
C {devices/lab_pin.sym} 680 200 0 0 {name=l22 sig_type=std_logic lab=TERM_ENB}
C {devices/lab_pin.sym} 720 230 0 1 {name=l23 sig_type=std_logic lab=CENTRE}
C {devices/lab_pin.sym} 720 200 0 1 {name=l24 sig_type=std_logic lab=CENTRE}
T {W 2u: holds CENTRE at high common mode, no signal current} 620 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 400 0 0 {name=M6 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 370 0 1 {name=l25 sig_type=std_logic lab=TERMN}
C {devices/lab_pin.sym} 680 400 0 0 {name=l26 sig_type=std_logic lab=TERM_ENB}
C {devices/lab_pin.sym} 720 430 0 1 {name=l27 sig_type=std_logic lab=CENTRE}
C {devices/lab_pin.sym} 720 400 0 1 {name=l28 sig_type=std_logic lab=CENTRE}
T {equal to M5} 620 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 0 0 0 {name=M7 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -30 0 1 {name=l29 sig_type=std_logic lab=VDDIO}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l30 sig_type=std_logic lab=TERM_EN}
C {devices/lab_pin.sym} 1120 30 0 1 {name=l31 sig_type=std_logic lab=CENTRE}
C {devices/lab_pin.sym} 1120 0 0 1 {name=l32 sig_type=std_logic lab=VDDIO}
T {W 1u: well tie only} 1020 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 200 0 0 {name=M8 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 170 0 1 {name=l33 sig_type=std_logic lab=VDDIO}
C {devices/lab_pin.sym} 1080 200 0 0 {name=l34 sig_type=std_logic lab=TERM_EN}
C {devices/lab_pin.sym} 1120 230 0 1 {name=l35 sig_type=std_logic lab=TERM_ENB}
C {devices/lab_pin.sym} 1120 200 0 1 {name=l36 sig_type=std_logic lab=VDDIO}
T {W 1u: static strap inverter} 1020 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 400 0 0 {name=M9 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 370 0 1 {name=l37 sig_type=std_logic lab=TERM_ENB}
C {devices/lab_pin.sym} 1080 400 0 0 {name=l38 sig_type=std_logic lab=TERM_EN}
C {devices/lab_pin.sym} 1120 430 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 400 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {W 0.5u: static strap inverter} 1020 460 0 0 0.2 0.2 {}
T {COMMON-MODE DIVIDER} 1440 -120 0 0 0.3 0.3 {}
T {M14 and M15 open the bias path while ACC_EN is low, so R5 and R6 cannot join the pins.} 1440 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 0 0 0 {name=M10 l=0.4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l41 sig_type=std_logic lab=VDDIO}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l42 sig_type=std_logic lab=ACC_ENB}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l43 sig_type=std_logic lab=DIV_TOP}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l44 sig_type=std_logic lab=VDDIO}
T {W 8u: on-resistance near M11, error under 0.4%} 1420 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 200 0 0 {name=M11 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 170 0 1 {name=l45 sig_type=std_logic lab=DIV_BOT}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l46 sig_type=std_logic lab=ACC_EN}
C {devices/lab_pin.sym} 1520 230 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 200 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {W 2u: 0.7k to 1.2k, about 1% of R4} 1420 260 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1900 0 0 0 {name=R3 w=1u l=54u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1900 -30 0 0 {name=l49 sig_type=std_logic lab=DIV_TOP}
C {devices/lab_pin.sym} 1900 30 0 0 {name=l50 sig_type=std_logic lab=DIV_MID}
T {l 54u: 77k, 36 uA at ff_hot 3.6 V} 1840 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1900 200 0 0 {name=R4 w=1u l=54u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1900 170 0 0 {name=l51 sig_type=std_logic lab=DIV_MID}
C {devices/lab_pin.sym} 1900 230 0 0 {name=l52 sig_type=std_logic lab=DIV_BOT}
T {equal to R3} 1840 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 400 0 0 {name=M14 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 370 0 1 {name=l53 sig_type=std_logic lab=BIASP}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l54 sig_type=std_logic lab=ACC_EN}
C {devices/lab_pin.sym} 1520 430 0 1 {name=l55 sig_type=std_logic lab=DIV_MID}
C {devices/lab_pin.sym} 1520 400 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {W 2u: no DC current, a few k in series with R5} 1420 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 600 0 0 {name=M15 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 570 0 1 {name=l57 sig_type=std_logic lab=BIASN}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l58 sig_type=std_logic lab=ACC_EN}
C {devices/lab_pin.sym} 1520 630 0 1 {name=l59 sig_type=std_logic lab=DIV_MID}
C {devices/lab_pin.sym} 1520 600 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {equal to M14} 1420 660 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1900 400 0 0 {name=R5 w=1u l=14u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1900 370 0 0 {name=l61 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 1900 430 0 0 {name=l62 sig_type=std_logic lab=BIASP}
T {l 14u: 20k, 40k across the pins against 100 ohm} 1840 460 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1900 600 0 0 {name=R6 w=1u l=14u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1900 570 0 0 {name=l63 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 1900 630 0 0 {name=l64 sig_type=std_logic lab=BIASN}
T {equal to R5} 1840 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 0 0 0 {name=M12 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 -30 0 1 {name=l65 sig_type=std_logic lab=VDDIO}
C {devices/lab_pin.sym} 2280 0 0 0 {name=l66 sig_type=std_logic lab=ACC_EN}
C {devices/lab_pin.sym} 2320 30 0 1 {name=l67 sig_type=std_logic lab=ACC_ENB}
C {devices/lab_pin.sym} 2320 0 0 1 {name=l68 sig_type=std_logic lab=VDDIO}
T {W 1u: static strap inverter} 2220 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 200 0 0 {name=M13 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 170 0 1 {name=l69 sig_type=std_logic lab=ACC_ENB}
C {devices/lab_pin.sym} 2280 200 0 0 {name=l70 sig_type=std_logic lab=ACC_EN}
C {devices/lab_pin.sym} 2320 230 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2320 200 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {W 0.5u: static strap inverter} 2220 260 0 0 0.2 0.2 {}
T {WIRE LOADS} -60 520 0 0 0.3 0.3 {}
C {devices/capa.sym} 0 600 0 0 {name=C1 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 0 570 0 0 {name=l73 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 0 630 0 0 {name=l74 sig_type=std_logic lab=VSS}
T {wire load, pin strap} -60 660 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 600 0 0 {name=C2 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 300 570 0 0 {name=l75 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 300 630 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {wire load, pin strap} 240 660 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 600 0 0 {name=C3 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 600 570 0 0 {name=l77 sig_type=std_logic lab=TERMP}
C {devices/lab_pin.sym} 600 630 0 0 {name=l78 sig_type=std_logic lab=VSS}
T {wire load, switch bus} 540 660 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 600 0 0 {name=C4 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 900 570 0 0 {name=l79 sig_type=std_logic lab=TERMN}
C {devices/lab_pin.sym} 900 630 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {wire load, switch bus} 840 660 0 0 0.2 0.2 {}
