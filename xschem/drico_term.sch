v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TERMINATION AND SWITCH} 100 -520 0 0 0.3 0.3 {}
T {Switch PMOS wells sit on CENTRE, which follows the input common mode,
so body effect cannot close the switch near 1.4 V on 2.5 V. M7 parks
the wells on VDDIO while the termination is off.} 100 -490 0 0 0.2 0.2 {}
T {COMMON-MODE DIVIDER} 1740 -520 0 0 0.3 0.3 {}
T {M14 and M15 open the bias path while ACC_EN is low,
so R5 and R6 cannot join the pins.} 1740 -490 0 0 0.2 0.2 {}
C {devices/iopin.sym} 40 -300 0 0 {name=p5 lab=VDDIO}
C {devices/iopin.sym} 40 320 0 0 {name=p6 lab=VSS}
C {devices/iopin.sym} 40 -200 0 0 {name=p1 lab=INP}
C {devices/iopin.sym} 40 200 0 0 {name=p2 lab=INN}
C {devices/ipin.sym} 1200 0 0 0 {name=p3 lab=TERM_EN}
C {devices/ipin.sym} 1700 0 0 0 {name=p4 lab=ACC_EN}
N 40 -300 1120 -300 {lab=VDDIO}
N 1120 -300 1320 -300 {lab=VDDIO}
N 1320 -300 1820 -300 {lab=VDDIO}
N 1820 -300 2120 -300 {lab=VDDIO}
N 40 320 1320 320 {lab=VSS}
N 1320 320 1820 320 {lab=VSS}
N 1820 320 2120 320 {lab=VSS}
N 40 -200 120 -200 {lab=INP}
N 120 -200 200 -200 {lab=INP}
N 40 200 120 200 {lab=INN}
N 120 200 200 200 {lab=INN}
C {sg13g2_pr/rppd.sym} 200 -170 0 0 {name=R1 w=20u l=3.1u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {w 20u l 3.1u: 44 ohm,
100 ohm in all, centred
over the corners} 220 -190 0 0 0.12 0.12 {}
C {sg13g2_pr/rppd.sym} 200 170 2 0 {name=R2 w=20u l=3.1u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {equal to R1} 220 170 0 0 0.12 0.12 {}
N 200 -140 200 -100 {lab=TERMP}
N 200 140 200 100 {lab=TERMN}
C {devices/capa.sym} 120 -170 0 0 {name=C1 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 120 -140 0 0 {name=l1 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 120 230 0 0 {name=C2 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 120 260 0 0 {name=l2 sig_type=std_logic lab=VSS}
T {wire load,
pin strap} 60 -250 0 0 0.12 0.12 {}
T {wire load,
pin strap} 60 260 0 0 0.12 0.12 {}
N 200 -100 300 -100 {lab=TERMP}
N 300 -100 420 -100 {lab=TERMP}
N 420 -100 540 -100 {lab=TERMP}
N 540 -100 720 -100 {lab=TERMP}
N 720 -100 920 -100 {lab=TERMP}
N 200 100 300 100 {lab=TERMN}
N 300 100 420 100 {lab=TERMN}
N 420 100 540 100 {lab=TERMN}
N 540 100 720 100 {lab=TERMN}
N 720 100 920 100 {lab=TERMN}
C {devices/capa.sym} 300 -70 0 0 {name=C3 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 300 -40 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 300 130 0 0 {name=C4 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 300 160 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {wire load,
switch bus} 310 -40 0 0 0.12 0.12 {}
T {wire load,
switch bus} 310 160 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=M1 l=0.45u w=210u ng=21 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 0 0 0 {name=l5 sig_type=std_logic lab=TERM_EN}
C {devices/lab_pin.sym} 420 0 0 1 {name=l6 sig_type=std_logic lab=VSS}
T {W 210u ng 21: carries the
low common mode, odd ng
keeps TERMP and TERMN equal} 380 -240 0 0 0.12 0.12 {}
N 420 -100 420 -30 {lab=TERMP}
N 420 30 420 100 {lab=TERMN}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 0 0 1 {name=M2 l=0.4u w=710u ng=71 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 580 0 0 1 {name=l7 sig_type=std_logic lab=TERM_ENB}
C {devices/lab_pin.sym} 540 0 0 0 {name=l8 sig_type=std_logic lab=CENTRE}
T {W 710u ng 71: at most
18 ohm at ss_hot, 1.4 to
1.5 V common mode} 540 -240 0 0 0.12 0.12 {}
N 540 -100 540 -30 {lab=TERMP}
N 540 30 540 100 {lab=TERMN}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -50 0 0 {name=M3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 680 -50 0 0 {name=l9 sig_type=std_logic lab=TERM_EN}
C {devices/lab_pin.sym} 720 -50 0 1 {name=l10 sig_type=std_logic lab=VSS}
T {W 1u: holds CENTRE at
low common mode} 700 -240 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 50 2 1 {name=M4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 680 50 0 0 {name=l11 sig_type=std_logic lab=TERM_EN}
C {devices/lab_pin.sym} 720 50 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {equal to M3} 700 180 0 0 0.12 0.12 {}
N 720 -100 720 -80 {lab=TERMP}
N 720 -20 720 0 {lab=CENTRE}
N 720 0 720 20 {lab=CENTRE}
N 720 80 720 100 {lab=TERMN}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -50 0 0 {name=M5 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 880 -50 0 0 {name=l13 sig_type=std_logic lab=TERM_ENB}
C {devices/lab_pin.sym} 920 -50 0 1 {name=l14 sig_type=std_logic lab=CENTRE}
T {W 2u: holds CENTRE at
high common mode} 880 -240 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 50 2 1 {name=M6 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 880 50 0 0 {name=l15 sig_type=std_logic lab=TERM_ENB}
C {devices/lab_pin.sym} 920 50 0 1 {name=l16 sig_type=std_logic lab=CENTRE}
T {equal to M5} 880 180 0 0 0.12 0.12 {}
N 920 -100 920 -80 {lab=TERMP}
N 920 -20 920 0 {lab=CENTRE}
N 920 0 920 20 {lab=CENTRE}
N 920 80 920 100 {lab=TERMN}
N 720 0 920 0 {lab=CENTRE}
N 920 0 1120 0 {lab=CENTRE}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -150 0 0 {name=M7 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1080 -150 0 0 {name=l17 sig_type=std_logic lab=TERM_EN}
C {devices/lab_pin.sym} 1120 -150 0 1 {name=l18 sig_type=std_logic lab=VDDIO}
T {W 1u: well
tie only} 1130 -110 0 0 0.12 0.12 {}
N 1120 -300 1120 -180 {lab=VDDIO}
N 1120 -120 1120 0 {lab=CENTRE}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -150 0 0 {name=M8 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 -150 0 1 {name=l19 sig_type=std_logic lab=VDDIO}
T {W 1u: static
strap inverter} 1330 -110 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 150 0 0 {name=M9 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 150 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {W 0.5u: static
strap inverter} 1330 190 0 0 0.12 0.12 {}
N 1320 -300 1320 -180 {lab=VDDIO}
N 1320 180 1320 320 {lab=VSS}
N 1260 -150 1280 -150 {lab=TERM_EN}
N 1260 150 1280 150 {lab=TERM_EN}
N 1260 -150 1260 0 {lab=TERM_EN}
N 1260 0 1260 150 {lab=TERM_EN}
N 1200 0 1260 0 {lab=TERM_EN}
N 1320 -120 1320 0 {lab=TERM_ENB}
N 1320 0 1320 120 {lab=TERM_ENB}
N 1320 0 1400 0 {lab=TERM_ENB}
C {devices/lab_pin.sym} 1400 0 0 1 {name=l21 sig_type=std_logic lab=TERM_ENB}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -150 0 0 {name=M12 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -150 0 1 {name=l22 sig_type=std_logic lab=VDDIO}
T {W 1u: static
strap inverter} 1830 -110 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 150 0 0 {name=M13 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 150 0 1 {name=l23 sig_type=std_logic lab=VSS}
T {W 0.5u: static
strap inverter} 1830 190 0 0 0.12 0.12 {}
N 1820 -300 1820 -180 {lab=VDDIO}
N 1820 180 1820 320 {lab=VSS}
N 1760 -150 1780 -150 {lab=ACC_EN}
N 1760 150 1780 150 {lab=ACC_EN}
N 1760 -150 1760 0 {lab=ACC_EN}
N 1760 0 1760 150 {lab=ACC_EN}
N 1700 0 1760 0 {lab=ACC_EN}
N 1820 -120 1820 0 {lab=ACC_ENB}
N 1820 0 1820 120 {lab=ACC_ENB}
N 1820 0 1900 0 {lab=ACC_ENB}
N 1900 -200 1900 0 {lab=ACC_ENB}
N 1900 -200 2080 -200 {lab=ACC_ENB}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -200 0 0 {name=M10 l=0.4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 -200 0 1 {name=l24 sig_type=std_logic lab=VDDIO}
T {W 8u: on-resistance
near M11, error
under 0.4%} 2000 -280 0 0 0.12 0.12 {}
N 2120 -300 2120 -230 {lab=VDDIO}
N 2120 -170 2120 -150 {lab=DIV_TOP}
C {sg13g2_pr/rhigh.sym} 2120 -120 0 0 {name=R3 w=1u l=54u model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {l 54u: 77k, 36 uA
at ff_hot 3.6 V} 2140 -140 0 0 0.12 0.12 {}
N 2120 -90 2120 -60 {lab=DIV_MID}
N 2120 -60 2120 -30 {lab=DIV_MID}
C {sg13g2_pr/rhigh.sym} 2120 0 0 0 {name=R4 w=1u l=54u model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {equal to R3} 2140 10 0 0 0.12 0.12 {}
N 2120 30 2120 90 {lab=DIV_BOT}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 120 0 0 {name=M11 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2080 120 0 0 {name=l25 sig_type=std_logic lab=ACC_EN}
C {devices/lab_pin.sym} 2120 120 0 1 {name=l26 sig_type=std_logic lab=VSS}
T {W 2u: 0.7k to 1.2k,
about 1% of R4} 2140 150 0 0 0.12 0.12 {}
N 2120 150 2120 320 {lab=VSS}
N 2120 -60 2320 -60 {lab=DIV_MID}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 -120 0 0 {name=M14 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2280 -120 0 0 {name=l27 sig_type=std_logic lab=ACC_EN}
C {devices/lab_pin.sym} 2320 -120 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {W 2u: no DC current,
a few k beside R5} 2340 -250 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 0 2 1 {name=M15 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2280 0 0 0 {name=l29 sig_type=std_logic lab=ACC_EN}
C {devices/lab_pin.sym} 2320 0 0 1 {name=l30 sig_type=std_logic lab=VSS}
T {equal to M14} 2340 60 0 0 0.12 0.12 {}
N 2320 -90 2320 -60 {lab=DIV_MID}
N 2320 -60 2320 -30 {lab=DIV_MID}
N 2320 -150 2500 -150 {lab=BIASP}
N 2320 30 2500 30 {lab=BIASN}
C {sg13g2_pr/rhigh.sym} 2500 -180 0 0 {name=R5 w=1u l=14u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2500 -210 0 1 {name=l31 sig_type=std_logic lab=INP}
T {l 14u: 20k, 40k across
the pins against 100 ohm} 2520 -200 0 0 0.12 0.12 {}
C {sg13g2_pr/rhigh.sym} 2500 60 2 0 {name=R6 w=1u l=14u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2500 90 0 1 {name=l32 sig_type=std_logic lab=INN}
T {equal to R5} 2520 60 0 0 0.12 0.12 {}
C {devices/lab_wire.sym} 200 -120 0 0 {name=l33 sig_type=std_logic lab=TERMP}
C {devices/lab_wire.sym} 200 120 0 0 {name=l34 sig_type=std_logic lab=TERMN}
C {devices/lab_wire.sym} 820 0 0 0 {name=l35 sig_type=std_logic lab=CENTRE}
C {devices/lab_wire.sym} 2120 -160 0 0 {name=l36 sig_type=std_logic lab=DIV_TOP}
C {devices/lab_wire.sym} 2220 -60 0 0 {name=l37 sig_type=std_logic lab=DIV_MID}
C {devices/lab_wire.sym} 2120 60 0 0 {name=l38 sig_type=std_logic lab=DIV_BOT}
C {devices/lab_wire.sym} 2400 -150 0 0 {name=l39 sig_type=std_logic lab=BIASP}
C {devices/lab_wire.sym} 2400 30 0 0 {name=l40 sig_type=std_logic lab=BIASN}
C {devices/lab_wire.sym} 1900 -100 0 0 {name=l41 sig_type=std_logic lab=ACC_ENB}
