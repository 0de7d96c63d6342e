v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {NMOS REFERENCE} 0 -1000 0 0 0.3 0.3 {}
T {The follower MN2 puts Vgs(MN1) across RN, and I = Vgs(MN1)/RN.
The loop is opened between NBIAS and NTAIL.} 0 -960 0 0 0.2 0.2 {}
T {PMOS REFERENCE} 1250 -1000 0 0 0.3 0.3 {}
T {The follower MP2 puts Vsg(MP1) across RP, and I = Vsg(MP1)/RP.
The loop is opened between PBIAS and PTAIL.} 1250 -960 0 0 0.2 0.2 {}
T {SWITCH LEVELS} 2380 -1000 0 0 0.3 0.3 {}
T {Narrow diodes on a few uA sit well beyond
threshold, which leaves each tail some headroom
once its switch has taken it over.} 2380 -960 0 0 0.2 0.2 {}
T {INPUT PAIRS AND CURRENT SWITCHES} 2860 -1000 0 0 0.3 0.3 {}
T {Once the common mode cuts a pair off, its switches
draw the idle tail through the other pair's mirror
inputs, so the conducting pair carries both tails.
The lending block tops up its tail and S and SB.} 2860 -960 0 0 0.2 0.2 {}
T {MIRRORS INTO S AND SB} 3560 -1000 0 0 0.3 0.3 {}
T {The NMOS pair feeds PMOS mirrors and the PMOS
pair feeds NMOS mirrors, all 1:1 on equal tails.} 3560 -960 0 0 0.2 0.2 {}
T {GAIN STAGE} 4150 -1000 0 0 0.3 0.3 {}
T {MGT2 adds 80% to the tail from a slave of pb,
so nb carries no more gate than before.} 4150 -960 0 0 0.2 0.2 {}
T {OUTPUT CLAMP} 4620 -1000 0 0 0.3 0.3 {}
T {A diode-connected inverter in about the ratio of the combiner's
squaring inverters holds OUT at their trip point. RSP and RSN
degenerate it, so its conductance stops growing with VDDIO and
OUT settles further past the trip at 3.6 V. RG delays its gate,
so OUT slews through the trip on the gain current and the clamp
current together. RG is kept short enough for 2 dB of gain peak
and 20% of overshoot, and RD damps what lag is left.} 4620 -960 0 0 0.2 0.2 {}
C {devices/iopin.sym} -100 -800 0 0 {name=p1 lab=VDDIO}
C {devices/iopin.sym} -100 800 0 0 {name=p2 lab=VSS}
N -100 -800 140 -800 {lab=VDDIO}
N 140 -800 560 -800 {lab=VDDIO}
N 560 -800 780 -800 {lab=VDDIO}
N 780 -800 1440 -800 {lab=VDDIO}
N 1440 -800 1700 -800 {lab=VDDIO}
N 1700 -800 1900 -800 {lab=VDDIO}
N 1900 -800 2180 -800 {lab=VDDIO}
N 2180 -800 2520 -800 {lab=VDDIO}
N 2520 -800 2900 -800 {lab=VDDIO}
N 2900 -800 3340 -800 {lab=VDDIO}
N 3340 -800 3540 -800 {lab=VDDIO}
N 3540 -800 4000 -800 {lab=VDDIO}
N 4000 -800 4220 -800 {lab=VDDIO}
N 4220 -800 4440 -800 {lab=VDDIO}
N 4440 -800 4800 -800 {lab=VDDIO}
N -100 800 140 800 {lab=VSS}
N 140 800 320 800 {lab=VSS}
N 320 800 560 800 {lab=VSS}
N 560 800 780 800 {lab=VSS}
N 780 800 920 800 {lab=VSS}
N 920 800 1280 800 {lab=VSS}
N 1280 800 1440 800 {lab=VSS}
N 1440 800 1700 800 {lab=VSS}
N 1700 800 1900 800 {lab=VSS}
N 1900 800 2520 800 {lab=VSS}
N 2520 800 2900 800 {lab=VSS}
N 2900 800 3340 800 {lab=VSS}
N 3340 800 3540 800 {lab=VSS}
N 3540 800 4000 800 {lab=VSS}
N 4000 800 4180 800 {lab=VSS}
N 4180 800 4300 800 {lab=VSS}
N 4300 800 4800 800 {lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 4160 400 0 0 {name=MGS l=0.5u w=8u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4140 400 0 0 {name=l94 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 4180 400 0 1 {name=l95 sig_type=std_logic lab=VDDIO}
C {devices/lab_pin.sym} 4180 330 0 1 {name=l96 sig_type=std_logic lab=VDDIO}
T {4 units of MP1} 4190 445 0 0 0.12 0.12 {}
N 4180 370 4180 330 {lab=VDDIO}
N 4180 430 4180 500 {lab=ng}
N 4180 500 4180 530 {lab=ng}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 560 0 1 {name=MGD l=1u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4180 560 0 0 {name=l97 sig_type=std_logic lab=VSS}
T {4 units of MN1} 4170 605 0 1 0.12 0.12 {}
N 4220 560 4220 500 {lab=ng}
N 4220 500 4180 500 {lab=ng}
N 4220 560 4260 560 {lab=ng}
N 4180 590 4180 800 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 4280 560 0 0 {name=MGT2 l=1u w=80u ng=40 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4300 560 0 1 {name=l98 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4300 480 0 1 {name=l99 sig_type=std_logic lab=t}
C {devices/lab_wire.sym} 4240 560 0 0 {name=l100 sig_type=std_logic lab=ng}
T {40 units, 10 times MGD} 4310 605 0 0 0.12 0.12 {}
N 4300 530 4300 480 {lab=t}
N 4300 590 4300 800 {lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 120 -660 0 0 {name=MS2 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 100 -660 0 0 {name=l1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 140 -660 0 1 {name=l2 sig_type=std_logic lab=VDDIO}
T {weak pull-up, keeps op solvable} 150 -615 0 0 0.12 0.12 {}
N 140 -800 140 -690 {lab=VDDIO}
N 140 -630 140 0 {lab=ns}
N 140 0 140 630 {lab=ns}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 660 0 0 {name=MS3 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 100 660 0 0 {name=l3 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 140 660 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {start-up off once nb is up} 150 705 0 0 0.12 0.12 {}
N 140 690 140 800 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=MS1 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 0 0 1 {name=l5 sig_type=std_logic lab=VSS}
T {start-up pull-down} 330 45 0 0 0.12 0.12 {}
N 140 0 280 0 {lab=ns}
N 320 -30 320 -400 {lab=np}
N 320 -400 560 -400 {lab=np}
N 320 30 320 800 {lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 -660 0 1 {name=MP3 l=1u w=4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 560 -660 0 0 {name=l6 sig_type=std_logic lab=VDDIO}
T {MN1 at a quarter of RN current} 550 -615 0 1 0.12 0.12 {}
N 560 -800 560 -690 {lab=VDDIO}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 -660 0 0 {name=MP4 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 780 -660 0 1 {name=l7 sig_type=std_logic lab=VDDIO}
T {one finger of MP3} 790 -615 0 0 0.12 0.12 {}
N 780 -800 780 -690 {lab=VDDIO}
N 600 -660 640 -660 {lab=np}
N 640 -660 740 -660 {lab=np}
N 640 -660 640 -600 {lab=np}
N 640 -600 560 -600 {lab=np}
N 560 -630 560 -600 {lab=np}
N 560 -600 560 -400 {lab=np}
N 560 -400 560 -230 {lab=np}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 -200 0 0 {name=MN2 l=1u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 560 -200 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {follower, low Vgs} 570 -155 0 0 0.12 0.12 {}
C {devices/ipin.sym} 460 -200 0 0 {name=p3 lab=NTAIL}
N 460 -200 520 -200 {lab=NTAIL}
N 560 -170 560 300 {lab=nb}
N 560 300 560 740 {lab=nb}
C {sg13g2_pr/rppd.sym} 560 770 0 0 {name=RN w=0.5u l=163u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {84.5k, 9 uA flat, trimmed for current} 545 745 0 1 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 300 0 0 {name=MN1 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 780 300 0 1 {name=l9 sig_type=std_logic lab=VSS}
T {unit of every nb mirror} 790 345 0 0 0.12 0.12 {}
N 560 300 740 300 {lab=nb}
N 780 -630 780 -300 {lab=NBIAS}
N 780 -300 780 0 {lab=NBIAS}
N 780 0 780 270 {lab=NBIAS}
N 780 330 780 800 {lab=VSS}
C {devices/opin.sym} 840 -300 0 0 {name=p4 lab=NBIAS}
N 780 -300 840 -300 {lab=NBIAS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=CN l=7u w=7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 0 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 -70 0 1 {name=l11 sig_type=std_logic lab=VSS}
T {dominant pole of the loop} 930 45 0 0 0.12 0.12 {}
N 780 0 880 0 {lab=NBIAS}
N 920 -30 920 -70 {lab=VSS}
N 920 30 920 800 {lab=VSS}
C {devices/lab_wire.sym} 140 -300 0 0 {name=l12 sig_type=std_logic lab=ns}
C {devices/lab_wire.sym} 440 -400 0 0 {name=l13 sig_type=std_logic lab=np}
C {devices/lab_wire.sym} 660 300 0 0 {name=l14 sig_type=std_logic lab=nb}
C {sg13g2_pr/sg13_hv_pmos.sym} 1420 -660 0 0 {name=MS5 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1400 -660 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1440 -660 0 1 {name=l16 sig_type=std_logic lab=VDDIO}
T {weak pull-up, keeps op solvable} 1450 -615 0 0 0.12 0.12 {}
N 1440 -800 1440 -690 {lab=VDDIO}
N 1440 -630 1440 0 {lab=ps}
N 1440 0 1440 470 {lab=ps}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 500 0 1 {name=MS6 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1440 500 0 0 {name=l17 sig_type=std_logic lab=VSS}
T {start-up off once pn is up} 1430 545 0 1 0.12 0.12 {}
N 1480 500 1700 500 {lab=pn}
N 1440 530 1440 800 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 0 0 1 {name=MS4 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1280 -70 0 0 {name=l19 sig_type=std_logic lab=PBIAS}
T {start-up pull-down} 1270 45 0 1 0.12 0.12 {}
N 1320 0 1440 0 {lab=ps}
N 1280 -30 1280 -70 {lab=PBIAS}
N 1280 30 1280 800 {lab=VSS}
C {sg13g2_pr/rppd.sym} 1700 -770 0 1 {name=RP w=0.5u l=183.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {96k, 9 uA flat, trimmed with RN} 1715 -750 0 0 0.12 0.12 {}
N 1700 -740 1700 -600 {lab=pb}
N 1700 -600 1700 -430 {lab=pb}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 -400 0 0 {name=MP2 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 -400 0 1 {name=l20 sig_type=std_logic lab=pb}
T {follower in its own well} 1710 -355 0 0 0.12 0.12 {}
C {devices/ipin.sym} 1600 -400 0 0 {name=p5 lab=PTAIL}
N 1600 -400 1660 -400 {lab=PTAIL}
N 1700 -370 1700 500 {lab=pn}
N 1700 500 1700 600 {lab=pn}
N 1700 600 1700 630 {lab=pn}
C {sg13g2_pr/sg13_hv_pmos.sym} 1880 -600 0 0 {name=MP1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1900 -600 0 1 {name=l21 sig_type=std_logic lab=VDDIO}
T {unit of every pb mirror} 1910 -555 0 0 0.12 0.12 {}
N 1700 -600 1860 -600 {lab=pb}
N 1900 -800 1900 -630 {lab=VDDIO}
N 1900 -570 1900 -300 {lab=PBIAS}
N 1900 -300 1900 0 {lab=PBIAS}
N 1900 0 1900 630 {lab=PBIAS}
C {devices/opin.sym} 1960 -300 0 0 {name=p6 lab=PBIAS}
N 1900 -300 1960 -300 {lab=PBIAS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1720 660 0 1 {name=MN3 l=1u w=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 660 0 0 {name=l22 sig_type=std_logic lab=VSS}
T {MP1 at a quarter of RP current} 1690 705 0 1 0.12 0.12 {}
N 1700 690 1700 800 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1880 660 0 0 {name=MN4 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1900 660 0 1 {name=l23 sig_type=std_logic lab=VSS}
T {one finger of MN3} 1910 705 0 0 0.12 0.12 {}
N 1900 690 1900 800 {lab=VSS}
N 1740 660 1780 660 {lab=pn}
N 1780 660 1860 660 {lab=pn}
N 1780 660 1780 600 {lab=pn}
N 1780 600 1700 600 {lab=pn}
C {sg13g2_pr/sg13_hv_pmos.sym} 2160 0 0 0 {name=CP l=6u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 0 0 1 {name=l24 sig_type=std_logic lab=VDDIO}
C {devices/lab_pin.sym} 2180 70 0 1 {name=l25 sig_type=std_logic lab=VDDIO}
T {dominant pole of the loop} 2190 45 0 0 0.12 0.12 {}
N 1900 0 2140 0 {lab=PBIAS}
N 2180 -800 2180 -30 {lab=VDDIO}
N 2180 30 2180 70 {lab=VDDIO}
C {devices/lab_wire.sym} 1440 -300 0 0 {name=l26 sig_type=std_logic lab=ps}
C {devices/lab_wire.sym} 1800 -600 0 0 {name=l27 sig_type=std_logic lab=pb}
C {devices/lab_wire.sym} 1590 500 0 0 {name=l28 sig_type=std_logic lab=pn}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 -660 0 0 {name=MZS l=0.5u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2480 -660 0 0 {name=l29 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 2520 -660 0 1 {name=l30 sig_type=std_logic lab=VDDIO}
T {2 units of MP1} 2530 -615 0 0 0.12 0.12 {}
N 2520 -800 2520 -690 {lab=VDDIO}
N 2520 -630 2520 -230 {lab=vsn}
N 2520 -230 2520 -190 {lab=vsn}
N 2520 -190 2520 -160 {lab=vsn}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 -130 0 0 {name=MZ l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 -130 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2520 -60 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {about 1.0 V} 2530 -85 0 0 0.12 0.12 {}
N 2480 -130 2480 -190 {lab=vsn}
N 2480 -190 2520 -190 {lab=vsn}
N 2520 -100 2520 -60 {lab=VSS}
N 2520 -230 3000 -230 {lab=vsn}
N 3000 -230 3880 -230 {lab=vsn}
N 3000 -230 3000 -480 {lab=vsn}
N 3880 -230 3880 -480 {lab=vsn}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 130 0 0 {name=MY l=1u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 130 0 1 {name=l33 sig_type=std_logic lab=VDDIO}
C {devices/lab_pin.sym} 2520 60 0 1 {name=l34 sig_type=std_logic lab=VDDIO}
T {about 1.3 V below VDDIO} 2530 175 0 0 0.12 0.12 {}
N 2520 100 2520 60 {lab=VDDIO}
N 2480 130 2480 190 {lab=vsp}
N 2480 190 2520 190 {lab=vsp}
N 2520 160 2520 190 {lab=vsp}
N 2520 190 2520 230 {lab=vsp}
N 2520 230 2520 630 {lab=vsp}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 660 0 0 {name=MYS l=1u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2480 660 0 0 {name=l35 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 2520 660 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {2 units of MN1} 2530 705 0 0 0.12 0.12 {}
N 2520 690 2520 800 {lab=VSS}
N 2520 230 3000 230 {lab=vsp}
N 3000 230 3880 230 {lab=vsp}
N 3000 230 3000 480 {lab=vsp}
N 3880 230 3880 480 {lab=vsp}
C {devices/lab_wire.sym} 2720 -230 0 0 {name=l37 sig_type=std_logic lab=vsn}
C {devices/lab_wire.sym} 2720 230 0 0 {name=l38 sig_type=std_logic lab=vsp}
C {sg13g2_pr/sg13_hv_pmos.sym} 2920 -660 0 1 {name=MLP2 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2900 -660 0 0 {name=l39 sig_type=std_logic lab=VDDIO}
T {matched to MLP1} 2890 -615 0 1 0.12 0.12 {}
N 2900 -800 2900 -690 {lab=VDDIO}
C {sg13g2_pr/sg13_hv_pmos.sym} 3320 -660 0 0 {name=MLP1 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3340 -660 0 1 {name=l40 sig_type=std_logic lab=VDDIO}
T {small gate load on dp} 3350 -615 0 0 0.12 0.12 {}
N 3340 -800 3340 -690 {lab=VDDIO}
N 2940 -660 3280 -660 {lab=dp}
N 3280 -660 3300 -660 {lab=dp}
N 3280 -660 3280 -600 {lab=dp}
N 3280 -600 3340 -600 {lab=dp}
N 3340 -630 3340 -600 {lab=dp}
N 3340 -600 3340 -550 {lab=dp}
N 3340 -550 3340 -510 {lab=dp}
C {sg13g2_pr/sg13_hv_pmos.sym} 3560 -660 0 1 {name=MLP3 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3540 -660 0 0 {name=l41 sig_type=std_logic lab=VDDIO}
T {matched to MLP1} 3530 -615 0 1 0.12 0.12 {}
N 3540 -800 3540 -690 {lab=VDDIO}
C {sg13g2_pr/sg13_hv_pmos.sym} 3980 -660 0 0 {name=MLP4 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4000 -660 0 1 {name=l42 sig_type=std_logic lab=VDDIO}
T {matched to MLP1} 4010 -615 0 0 0.12 0.12 {}
N 4000 -800 4000 -690 {lab=VDDIO}
N 3580 -660 3600 -660 {lab=dpb}
N 3600 -660 3960 -660 {lab=dpb}
N 3600 -660 3600 -600 {lab=dpb}
N 3600 -600 3540 -600 {lab=dpb}
N 3540 -630 3540 -600 {lab=dpb}
N 3540 -600 3540 -550 {lab=dpb}
N 3540 -550 3540 -510 {lab=dpb}
N 2900 -630 2900 -170 {lab=s}
N 2900 -170 2900 630 {lab=s}
N 4000 -630 4000 130 {lab=sb}
N 4000 130 4000 170 {lab=sb}
N 4000 170 4000 630 {lab=sb}
C {sg13g2_pr/sg13_hv_nmos.sym} 3020 -480 0 0 {name=MSN1 l=0.5u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3040 -480 0 1 {name=l43 sig_type=std_logic lab=VSS}
T {NMOS switch, lends half to dn} 3050 -435 0 0 0.12 0.12 {}
N 3040 -510 3040 -550 {lab=dn}
C {devices/lab_pin.sym} 3040 -550 0 0 {name=l300 sig_type=std_logic lab=dn}
N 3190 -550 3340 -550 {lab=dp}
N 3040 -450 3040 -410 {lab=csn}
C {sg13g2_pr/sg13_hv_nmos.sym} 3320 -480 0 0 {name=M1 l=0.5u w=21.4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3340 -480 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {WL 10.7 for offset} 3350 -435 0 0 0.12 0.12 {}
C {devices/ipin.sym} 3220 -480 0 0 {name=p7 lab=INP}
N 3220 -480 3300 -480 {lab=INP}
N 3340 -450 3340 -410 {lab=csn}
C {sg13g2_pr/sg13_hv_nmos.sym} 3560 -480 0 1 {name=M2 l=0.5u w=21.4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3540 -480 0 0 {name=l45 sig_type=std_logic lab=VSS}
T {matched to M1} 3530 -435 0 1 0.12 0.12 {}
C {devices/ipin.sym} 3660 -480 2 0 {name=p8 lab=INN}
N 3580 -480 3660 -480 {lab=INN}
N 3540 -450 3540 -410 {lab=csn}
C {sg13g2_pr/sg13_hv_nmos.sym} 3860 -480 0 1 {name=MSN2 l=0.5u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3840 -480 0 0 {name=l46 sig_type=std_logic lab=VSS}
T {NMOS switch, lends half to dnb} 3830 -435 0 1 0.12 0.12 {}
N 3840 -510 3840 -550 {lab=dnb}
C {devices/lab_pin.sym} 3840 -550 0 1 {name=l301 sig_type=std_logic lab=dnb}
N 3690 -550 3540 -550 {lab=dpb}
N 3840 -450 3840 -410 {lab=csn}
N 3040 -410 3340 -410 {lab=csn}
N 3340 -410 3440 -410 {lab=csn}
N 3440 -410 3540 -410 {lab=csn}
N 3540 -410 3840 -410 {lab=csn}
C {sg13g2_pr/sg13_hv_nmos.sym} 3420 -350 0 0 {name=MTN l=1u w=60u ng=30 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3400 -350 0 0 {name=l47 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 3440 -350 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3440 -280 0 1 {name=l49 sig_type=std_logic lab=VSS}
T {30 units of MN1, 62 uA} 3390 -310 0 1 0.12 0.12 {}
N 3440 -380 3440 -410 {lab=csn}
N 3440 -320 3440 -280 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2920 660 0 1 {name=MLN2 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2900 660 0 0 {name=l50 sig_type=std_logic lab=VSS}
T {matched to MLN1} 2890 705 0 1 0.12 0.12 {}
N 2900 690 2900 800 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3320 660 0 0 {name=MLN1 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3340 660 0 1 {name=l51 sig_type=std_logic lab=VSS}
T {fast pole, WL 2 for offset} 3350 705 0 0 0.12 0.12 {}
N 3340 690 3340 800 {lab=VSS}
N 2940 660 3280 660 {lab=dn}
N 3280 660 3300 660 {lab=dn}
N 3280 660 3280 600 {lab=dn}
N 3280 600 3340 600 {lab=dn}
N 3340 630 3340 600 {lab=dn}
N 3340 600 3340 550 {lab=dn}
N 3340 550 3340 510 {lab=dn}
C {sg13g2_pr/sg13_hv_nmos.sym} 3560 660 0 1 {name=MLN3 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3540 660 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {matched to MLN1} 3530 705 0 1 0.12 0.12 {}
N 3540 690 3540 800 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3980 660 0 0 {name=MLN4 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4000 660 0 1 {name=l53 sig_type=std_logic lab=VSS}
T {matched to MLN1} 4010 705 0 0 0.12 0.12 {}
N 4000 690 4000 800 {lab=VSS}
N 3580 660 3600 660 {lab=dnb}
N 3600 660 3960 660 {lab=dnb}
N 3600 660 3600 600 {lab=dnb}
N 3600 600 3540 600 {lab=dnb}
N 3540 630 3540 600 {lab=dnb}
N 3540 600 3540 550 {lab=dnb}
N 3540 550 3540 510 {lab=dnb}
C {sg13g2_pr/sg13_hv_pmos.sym} 3020 480 0 0 {name=MSP1 l=0.4u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3040 480 0 1 {name=l54 sig_type=std_logic lab=VDDIO}
T {PMOS switch, lends half to dp} 3050 525 0 0 0.12 0.12 {}
N 3040 510 3040 550 {lab=dp}
C {devices/lab_pin.sym} 3040 550 0 0 {name=l302 sig_type=std_logic lab=dp}
N 3190 550 3340 550 {lab=dn}
N 3040 450 3040 410 {lab=csp}
C {sg13g2_pr/sg13_hv_pmos.sym} 3320 480 0 0 {name=M3 l=0.4u w=48u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3300 480 0 0 {name=l55 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 3340 480 0 1 {name=l56 sig_type=std_logic lab=VDDIO}
T {WL 19 for offset} 3350 525 0 0 0.12 0.12 {}
N 3340 450 3340 410 {lab=csp}
C {sg13g2_pr/sg13_hv_pmos.sym} 3560 480 0 1 {name=M4 l=0.4u w=48u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3580 480 0 1 {name=l57 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 3540 480 0 0 {name=l58 sig_type=std_logic lab=VDDIO}
T {matched to M3} 3530 525 0 1 0.12 0.12 {}
N 3540 450 3540 410 {lab=csp}
C {sg13g2_pr/sg13_hv_pmos.sym} 3860 480 0 1 {name=MSP2 l=0.4u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3840 480 0 0 {name=l59 sig_type=std_logic lab=VDDIO}
T {matched to MSP1} 3830 525 0 1 0.12 0.12 {}
N 3840 510 3840 550 {lab=dpb}
C {devices/lab_pin.sym} 3840 550 0 1 {name=l303 sig_type=std_logic lab=dpb}
N 3690 550 3540 550 {lab=dnb}
N 3840 450 3840 410 {lab=csp}
N 3040 410 3340 410 {lab=csp}
N 3340 410 3440 410 {lab=csp}
N 3440 410 3540 410 {lab=csp}
N 3540 410 3840 410 {lab=csp}
C {sg13g2_pr/sg13_hv_pmos.sym} 3420 350 0 0 {name=MTP l=0.5u w=56u ng=28 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3400 350 0 0 {name=l60 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 3440 350 0 1 {name=l61 sig_type=std_logic lab=VDDIO}
C {devices/lab_pin.sym} 3440 280 0 1 {name=l62 sig_type=std_logic lab=VDDIO}
T {28 units of MP1, equal to MTN} 3390 300 0 1 0.12 0.12 {}
N 3440 380 3440 410 {lab=csp}
N 3440 320 3440 280 {lab=VDDIO}
C {devices/lab_wire.sym} 3190 -550 0 0 {name=l63 sig_type=std_logic lab=dp}
C {devices/lab_wire.sym} 3690 -550 0 0 {name=l64 sig_type=std_logic lab=dpb}
C {devices/lab_wire.sym} 3190 550 0 0 {name=l65 sig_type=std_logic lab=dn}
C {devices/lab_wire.sym} 3690 550 0 0 {name=l66 sig_type=std_logic lab=dnb}
C {devices/lab_wire.sym} 3190 -410 0 0 {name=l67 sig_type=std_logic lab=csn}
C {devices/lab_wire.sym} 3190 410 0 0 {name=l68 sig_type=std_logic lab=csp}
C {devices/lab_wire.sym} 2900 -400 0 0 {name=l69 sig_type=std_logic lab=s}
C {devices/lab_wire.sym} 4000 -400 0 0 {name=l70 sig_type=std_logic lab=sb}
T {LOADS} 3050 -155 0 0 0.3 0.3 {}
T {S and SB each see RS to the common node x, which MX holds on the current of MIB.} 3050 -122 0 0 0.2 0.2 {}
N 2900 -170 3700 -170 {lab=s}
N 3700 -170 4180 -170 {lab=s}
C {sg13g2_pr/rppd.sym} 3700 -120 0 1 {name=RS w=0.5u l=19u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {10k, +-0.2 V at a CM end} 3715 -155 0 0 0.12 0.12 {}
N 3700 -170 3700 -150 {lab=s}
N 3700 -90 3700 0 {lab=x}
N 3700 0 3700 90 {lab=x}
C {sg13g2_pr/rppd.sym} 3700 120 2 0 {name=RSB w=0.5u l=19u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {matched to RS} 3715 148 0 0 0.12 0.12 {}
N 3700 150 3700 170 {lab=sb}
N 3700 170 4000 170 {lab=sb}
N 3700 0 3840 0 {lab=x}
N 3840 0 3880 0 {lab=x}
C {sg13g2_pr/sg13_hv_pmos.sym} 3860 -50 0 0 {name=MIB l=0.5u w=32u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3840 -50 0 0 {name=l71 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 3880 -50 0 1 {name=l72 sig_type=std_logic lab=VDDIO}
C {devices/lab_pin.sym} 3880 -120 0 1 {name=l73 sig_type=std_logic lab=VDDIO}
T {16 units of MP1, 36 uA:
holds x under mismatch
at cmpos 0} 3890 -5 0 0 0.12 0.12 {}
N 3880 -80 3880 -120 {lab=VDDIO}
N 3880 -20 3880 0 {lab=x}
C {sg13g2_pr/sg13_hv_nmos.sym} 3860 50 0 0 {name=MX l=1.3u w=0.9u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3880 50 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3880 120 0 1 {name=l75 sig_type=std_logic lab=VSS}
T {high Vov, tail headroom
for MG, x level kept
with MIB doubled} 3890 95 0 0 0.12 0.12 {}
N 3880 20 3880 0 {lab=x}
N 3840 50 3840 0 {lab=x}
N 3880 80 3880 120 {lab=VSS}
C {devices/lab_wire.sym} 3780 0 0 0 {name=l76 sig_type=std_logic lab=x}
C {devices/lab_wire.sym} 4100 -170 0 0 {name=l77 sig_type=std_logic lab=s}
C {devices/lab_wire.sym} 4100 130 0 0 {name=l78 sig_type=std_logic lab=sb}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 -170 0 0 {name=MG1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4220 -170 0 1 {name=l79 sig_type=std_logic lab=VSS}
T {small gate load on S} 4230 -125 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4460 -170 0 1 {name=MG2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4440 -170 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {matched to MG1} 4430 -125 0 1 0.12 0.12 {}
N 4000 130 4520 130 {lab=sb}
N 4520 130 4520 -170 {lab=sb}
N 4520 -170 4480 -170 {lab=sb}
N 4220 -140 4220 -100 {lab=t}
N 4440 -140 4440 -100 {lab=t}
N 4220 -100 4330 -100 {lab=t}
N 4330 -100 4440 -100 {lab=t}
C {sg13g2_pr/sg13_hv_nmos.sym} 4310 -30 0 0 {name=MGT l=1u w=96u ng=48 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4290 -30 0 0 {name=l81 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 4330 -30 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4330 40 0 1 {name=l83 sig_type=std_logic lab=VSS}
T {48 units of MN1, 100 uA} 4340 15 0 0 0.12 0.12 {}
N 4330 -60 4330 -100 {lab=t}
N 4330 0 4330 40 {lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 4240 -660 0 1 {name=MGL1 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4220 -660 0 0 {name=l84 sig_type=std_logic lab=VDDIO}
T {high Vov, fast mirror pole} 4210 -615 0 1 0.12 0.12 {}
N 4220 -800 4220 -690 {lab=VDDIO}
C {sg13g2_pr/sg13_hv_pmos.sym} 4420 -660 0 0 {name=MGL2 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4440 -660 0 1 {name=l85 sig_type=std_logic lab=VDDIO}
T {matched to MGL1} 4450 -615 0 0 0.12 0.12 {}
N 4440 -800 4440 -690 {lab=VDDIO}
N 4260 -660 4280 -660 {lab=gd}
N 4280 -660 4400 -660 {lab=gd}
N 4280 -660 4280 -600 {lab=gd}
N 4280 -600 4220 -600 {lab=gd}
N 4220 -630 4220 -600 {lab=gd}
N 4220 -600 4220 -200 {lab=gd}
N 4440 -630 4440 -380 {lab=OUT}
N 4440 -380 4440 -200 {lab=OUT}
C {devices/lab_wire.sym} 4220 -400 0 0 {name=l86 sig_type=std_logic lab=gd}
C {devices/lab_wire.sym} 4280 -100 0 0 {name=l87 sig_type=std_logic lab=t}
N 4440 -380 4660 -380 {lab=OUT}
N 4660 -380 5100 -380 {lab=OUT}
C {devices/opin.sym} 5100 -380 0 0 {name=p9 lab=OUT}
C {sg13g2_pr/sg13_hv_pmos.sym} 4820 -660 0 1 {name=MCP l=0.4u w=4.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4800 -660 0 0 {name=l88 sig_type=std_logic lab=VDDIO}
T {1.5 squaring PMOS, RSP sets gm} 4790 -615 0 1 0.12 0.12 {}
N 4800 -800 4800 -770 {lab=VDDIO}
C {sg13g2_pr/rppd.sym} 4800 -740 0 1 {name=RSP w=0.5u l=10u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {5.3k, gm flat at 3.6 V} 4785 -750 0 1 0.12 0.12 {}
N 4800 -710 4800 -690 {lab=sp}
C {sg13g2_pr/sg13_hv_nmos.sym} 4820 -520 0 1 {name=MCN l=0.45u w=1.64u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4800 -520 0 0 {name=l89 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4800 -410 0 0 {name=l90 sig_type=std_logic lab=VSS}
T {squaring ratio to MCP} 4790 -475 0 1 0.12 0.12 {}
N 4800 -490 4800 -470 {lab=sn}
C {sg13g2_pr/rppd.sym} 4800 -440 0 1 {name=RSN w=0.5u l=10u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {matched to RSP} 4785 -395 0 1 0.12 0.12 {}
N 4800 -630 4800 -590 {lab=cd}
N 4800 -590 4800 -550 {lab=cd}
N 4800 -590 4660 -590 {lab=cd}
N 4660 -590 4660 -450 {lab=cd}
C {sg13g2_pr/rppd.sym} 4660 -420 0 1 {name=RD w=0.5u l=6.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {3.5k, damps the lag} 4645 -360 0 1 0.12 0.12 {}
N 4660 -390 4660 -380 {lab=OUT}
N 4840 -660 4840 -520 {lab=cg}
N 4840 -520 4840 -460 {lab=cg}
C {sg13g2_pr/rppd.sym} 4840 -430 2 1 {name=RG w=0.5u l=108u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {56k, lag for 2 dB of peak} 4855 -370 0 0 0.12 0.12 {}
C {devices/lab_pin.sym} 4840 -400 0 1 {name=l92 sig_type=std_logic lab=cd}
C {devices/lab_wire.sym} 4840 -600 0 0 {name=l91 sig_type=std_logic lab=cg}
C {devices/lab_wire.sym} 4740 -590 0 0 {name=l93 sig_type=std_logic lab=cd}
T {IDLE TAIL LENDING} 5400 -1000 0 0 0.3 0.3 {}
T {A replica of each switch pair carries a fifth of the idle tail.
Its mirrors return four fifths to the conducting pair's tail and
source or sink the DC that the idle mirrors no longer carry into
S and SB. Every device here is off at mid range.} 5400 -960 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 5440 -800 0 0 {name=l304 sig_type=std_logic lab=VDDIO}
N 5440 -800 5520 -800 {lab=VDDIO}
N 5520 -800 5820 -800 {lab=VDDIO}
N 5820 -800 6020 -800 {lab=VDDIO}
N 6020 -800 6220 -800 {lab=VDDIO}
C {devices/lab_pin.sym} 5440 800 0 0 {name=l305 sig_type=std_logic lab=VSS}
N 5440 800 5520 800 {lab=VSS}
N 5520 800 5820 800 {lab=VSS}
N 5820 800 6020 800 {lab=VSS}
N 6020 800 6220 800 {lab=VSS}
C {sg13g2_pr/rppd.sym} 5520 -770 0 0 {name=RDP w=0.5u l=47.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 5520 -740 5520 -690 {lab=rdp}
C {sg13g2_pr/sg13_hv_pmos.sym} 5540 -660 0 1 {name=MDP l=0.5u w=1u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 5520 -660 0 0 {name=l306 sig_type=std_logic lab=VDDIO}
T {diode, 2 units} 5510 -615 0 1 0.12 0.12 {}
N 5560 -660 5680 -660 {lab=mdp}
N 5680 -660 5780 -660 {lab=mdp}
N 5680 -660 5680 -600 {lab=mdp}
N 5680 -600 5520 -600 {lab=mdp}
N 5520 -630 5520 -600 {lab=mdp}
N 5520 -600 5520 -430 {lab=mdp}
C {devices/lab_wire.sym} 5680 -630 0 0 {name=l307 sig_type=std_logic lab=mdp}
C {sg13g2_pr/sg13_hv_nmos.sym} 5500 -400 0 0 {name=MSNR l=0.5u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5480 -400 0 0 {name=l308 sig_type=std_logic lab=vsn}
C {devices/lab_pin.sym} 5520 -400 0 1 {name=l309 sig_type=std_logic lab=VSS}
T {one finger of MSN1} 5530 -355 0 0 0.12 0.12 {}
N 5520 -370 5520 -330 {lab=csn}
C {devices/lab_pin.sym} 5520 -330 0 0 {name=l310 sig_type=std_logic lab=csn}
C {sg13g2_pr/rppd.sym} 5820 -770 0 0 {name=RAP w=0.5u l=11.9u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 5820 -740 5820 -690 {lab=rap}
C {sg13g2_pr/sg13_hv_pmos.sym} 5800 -660 0 0 {name=MAP l=0.5u w=4u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 5820 -660 0 1 {name=l311 sig_type=std_logic lab=VDDIO}
T {8 units, 4/5 of the tail to csp} 5830 -615 0 0 0.12 0.12 {}
N 5820 -630 5820 -540 {lab=csp}
C {devices/lab_pin.sym} 5820 -540 0 1 {name=l312 sig_type=std_logic lab=csp}
C {sg13g2_pr/rppd.sym} 6020 -770 0 0 {name=RBP1 w=0.5u l=16.9u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 6020 -740 6020 -690 {lab=rbp1}
C {sg13g2_pr/sg13_hv_pmos.sym} 6040 -660 0 1 {name=MBP1 l=0.5u w=2.5u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 6020 -660 0 0 {name=l313 sig_type=std_logic lab=VDDIO}
T {5 units, half a tail into S} 6010 -615 0 1 0.12 0.12 {}
N 6020 -630 6020 -540 {lab=s}
C {devices/lab_pin.sym} 6020 -540 0 0 {name=l314 sig_type=std_logic lab=s}
C {sg13g2_pr/rppd.sym} 6220 -770 0 0 {name=RBP2 w=0.5u l=16.9u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 6220 -740 6220 -690 {lab=rbp2}
C {sg13g2_pr/sg13_hv_pmos.sym} 6200 -660 0 0 {name=MBP2 l=0.5u w=2.5u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 6220 -660 0 1 {name=l315 sig_type=std_logic lab=VDDIO}
T {matched to MBP1} 6230 -615 0 0 0.12 0.12 {}
N 6220 -630 6220 -540 {lab=sb}
C {devices/lab_pin.sym} 6220 -540 0 1 {name=l316 sig_type=std_logic lab=sb}
N 6060 -660 6120 -660 {lab=mdp}
N 6120 -660 6180 -660 {lab=mdp}
C {devices/lab_wire.sym} 6120 -660 0 0 {name=l317 sig_type=std_logic lab=mdp}
T {Degenerated by about 0.3 V so that the S and
SB sources add little noise. RBP and RBN are
11% short of the unit ratio, so that S keeps
its level at the common-mode ends.} 5640 -480 0 0 0.12 0.12 {}
C {sg13g2_pr/rppd.sym} 5520 770 0 0 {name=RDN w=0.5u l=47.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 5520 740 5520 690 {lab=rdn}
C {sg13g2_pr/sg13_hv_nmos.sym} 5540 660 0 1 {name=MDN l=1u w=1u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5520 660 0 0 {name=l318 sig_type=std_logic lab=VSS}
T {diode, 2 units} 5510 705 0 1 0.12 0.12 {}
N 5560 660 5680 660 {lab=mdn}
N 5680 660 5780 660 {lab=mdn}
N 5680 660 5680 600 {lab=mdn}
N 5680 600 5520 600 {lab=mdn}
N 5520 630 5520 600 {lab=mdn}
N 5520 600 5520 430 {lab=mdn}
C {devices/lab_wire.sym} 5680 630 0 0 {name=l319 sig_type=std_logic lab=mdn}
C {sg13g2_pr/sg13_hv_pmos.sym} 5500 400 0 0 {name=MSPR l=0.4u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 5480 400 0 0 {name=l320 sig_type=std_logic lab=vsp}
C {devices/lab_pin.sym} 5520 400 0 1 {name=l321 sig_type=std_logic lab=VDDIO}
T {one finger of MSP1} 5530 445 0 0 0.12 0.12 {}
N 5520 370 5520 330 {lab=csp}
C {devices/lab_pin.sym} 5520 330 0 0 {name=l322 sig_type=std_logic lab=csp}
C {sg13g2_pr/rppd.sym} 5820 770 0 0 {name=RAN w=0.5u l=11.9u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 5820 740 5820 690 {lab=ran}
C {sg13g2_pr/sg13_hv_nmos.sym} 5800 660 0 0 {name=MAN l=1u w=4u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5820 660 0 1 {name=l323 sig_type=std_logic lab=VSS}
T {8 units, 4/5 of the tail from csn} 5830 705 0 0 0.12 0.12 {}
N 5820 630 5820 540 {lab=csn}
C {devices/lab_pin.sym} 5820 540 0 1 {name=l324 sig_type=std_logic lab=csn}
C {sg13g2_pr/rppd.sym} 6020 770 0 0 {name=RBN1 w=0.5u l=16.9u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 6020 740 6020 690 {lab=rbn1}
C {sg13g2_pr/sg13_hv_nmos.sym} 6040 660 0 1 {name=MBN1 l=1u w=2.5u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 6020 660 0 0 {name=l325 sig_type=std_logic lab=VSS}
T {5 units, half a tail from S} 6010 705 0 1 0.12 0.12 {}
N 6020 630 6020 540 {lab=s}
C {devices/lab_pin.sym} 6020 540 0 0 {name=l326 sig_type=std_logic lab=s}
C {sg13g2_pr/rppd.sym} 6220 770 0 0 {name=RBN2 w=0.5u l=16.9u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 6220 740 6220 690 {lab=rbn2}
C {sg13g2_pr/sg13_hv_nmos.sym} 6200 660 0 0 {name=MBN2 l=1u w=2.5u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 6220 660 0 1 {name=l327 sig_type=std_logic lab=VSS}
T {matched to MBN1} 6230 705 0 0 0.12 0.12 {}
N 6220 630 6220 540 {lab=sb}
C {devices/lab_pin.sym} 6220 540 0 1 {name=l328 sig_type=std_logic lab=sb}
N 6060 660 6120 660 {lab=mdn}
N 6120 660 6180 660 {lab=mdn}
C {devices/lab_wire.sym} 6120 660 0 0 {name=l329 sig_type=std_logic lab=mdn}
