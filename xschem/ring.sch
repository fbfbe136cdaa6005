v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
ring.sch  coupled three-stage rings A and B
------------------------------------------------------------} -40 -420 0 0 0.4 0.4 {}
T {stage 1} 0 -300 0 0 0.4 0.4 {}
T {stage 2} 400 -300 0 0 0.4 0.4 {}
T {stage 3} 800 -300 0 0 0.4 0.4 {}
T {Tuning devices 5.6u/0.5u ng=4, a 2.8:1 mirror of
the VTUNE diode (2u/0.5u ng=2) in bias.} 1000 -180 0 0 0.25 0.25 {}
T {Cross pair 6.8u/0.2u. It holds A and B at 180 deg
and wins over the in-phase mode.} 1000 -20 0 0 0.25 0.25 {}
T {Drivers 9.6u/0.2u with sources on SA or SB, sized to hold
305 MHz with the drawn wiring, bank and routes on every node.} 1000 180 0 0 0.25 0.25 {}
T {Hold devices on every node, so all six see the same load.
RUN drives the nMOS on A1 and B3 and RUNB the pMOS on B1. Both
nMOS holds pull low against a cross-pair pMOS at most, so 4u/0.13u
wins at every corner. Holding B3 low turns off B1's driver, so B1
rises with VCORE and A1 - B1 = -VCORE at release.} -40 640 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=MTA1 l=0.5u w=5.6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -180 0 1 {name=l1 lab=VCORE}
C {lab_pin.sym} 20 -150 0 1 {name=l2 lab=VCORE}
C {lab_pin.sym} 20 -120 0 1 {name=l3 lab=A2}
C {lab_pin.sym} -20 -150 0 0 {name=l4 lab=VTUNE}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -150 0 0 {name=MTB1 l=0.5u w=5.6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -180 0 1 {name=l5 lab=VCORE}
C {lab_pin.sym} 220 -150 0 1 {name=l6 lab=VCORE}
C {lab_pin.sym} 220 -120 0 1 {name=l7 lab=B2}
C {lab_pin.sym} 180 -150 0 0 {name=l8 lab=VTUNE}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MXA1 l=0.2u w=6.8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l9 lab=VCORE}
C {lab_pin.sym} 20 0 0 1 {name=l10 lab=VCORE}
C {lab_pin.sym} 20 30 0 1 {name=l11 lab=A2}
C {lab_pin.sym} -20 0 0 0 {name=l12 lab=B2}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MXB1 l=0.2u w=6.8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l13 lab=VCORE}
C {lab_pin.sym} 220 0 0 1 {name=l14 lab=VCORE}
C {lab_pin.sym} 220 30 0 1 {name=l15 lab=B2}
C {lab_pin.sym} 180 0 0 0 {name=l16 lab=A2}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MNA1 l=0.2u w=9.6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l17 lab=A2}
C {lab_pin.sym} 20 200 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 20 230 0 1 {name=l19 lab=SA}
C {lab_pin.sym} -20 200 0 0 {name=l20 lab=A1}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MNB1 l=0.2u w=9.6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l21 lab=B2}
C {lab_pin.sym} 220 200 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 220 230 0 1 {name=l23 lab=SB}
C {lab_pin.sym} 180 200 0 0 {name=l24 lab=B1}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -150 0 0 {name=MTA2 l=0.5u w=5.6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -180 0 1 {name=l25 lab=VCORE}
C {lab_pin.sym} 420 -150 0 1 {name=l26 lab=VCORE}
C {lab_pin.sym} 420 -120 0 1 {name=l27 lab=A3}
C {lab_pin.sym} 380 -150 0 0 {name=l28 lab=VTUNE}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -150 0 0 {name=MTB2 l=0.5u w=5.6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -180 0 1 {name=l29 lab=VCORE}
C {lab_pin.sym} 620 -150 0 1 {name=l30 lab=VCORE}
C {lab_pin.sym} 620 -120 0 1 {name=l31 lab=B3}
C {lab_pin.sym} 580 -150 0 0 {name=l32 lab=VTUNE}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MXA2 l=0.2u w=6.8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l33 lab=VCORE}
C {lab_pin.sym} 420 0 0 1 {name=l34 lab=VCORE}
C {lab_pin.sym} 420 30 0 1 {name=l35 lab=A3}
C {lab_pin.sym} 380 0 0 0 {name=l36 lab=B3}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MXB2 l=0.2u w=6.8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l37 lab=VCORE}
C {lab_pin.sym} 620 0 0 1 {name=l38 lab=VCORE}
C {lab_pin.sym} 620 30 0 1 {name=l39 lab=B3}
C {lab_pin.sym} 580 0 0 0 {name=l40 lab=A3}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MNA2 l=0.2u w=9.6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l41 lab=A3}
C {lab_pin.sym} 420 200 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 420 230 0 1 {name=l43 lab=SA}
C {lab_pin.sym} 380 200 0 0 {name=l44 lab=A2}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MNB2 l=0.2u w=9.6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l45 lab=B3}
C {lab_pin.sym} 620 200 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 620 230 0 1 {name=l47 lab=SB}
C {lab_pin.sym} 580 200 0 0 {name=l48 lab=B2}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -150 0 0 {name=MTA3 l=0.5u w=5.6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -180 0 1 {name=l49 lab=VCORE}
C {lab_pin.sym} 820 -150 0 1 {name=l50 lab=VCORE}
C {lab_pin.sym} 820 -120 0 1 {name=l51 lab=A1}
C {lab_pin.sym} 780 -150 0 0 {name=l52 lab=VTUNE}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -150 0 0 {name=MTB3 l=0.5u w=5.6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -180 0 1 {name=l53 lab=VCORE}
C {lab_pin.sym} 1020 -150 0 1 {name=l54 lab=VCORE}
C {lab_pin.sym} 1020 -120 0 1 {name=l55 lab=B1}
C {lab_pin.sym} 980 -150 0 0 {name=l56 lab=VTUNE}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MXA3 l=0.2u w=6.8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l57 lab=VCORE}
C {lab_pin.sym} 820 0 0 1 {name=l58 lab=VCORE}
C {lab_pin.sym} 820 30 0 1 {name=l59 lab=A1}
C {lab_pin.sym} 780 0 0 0 {name=l60 lab=B1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MXB3 l=0.2u w=6.8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l61 lab=VCORE}
C {lab_pin.sym} 1020 0 0 1 {name=l62 lab=VCORE}
C {lab_pin.sym} 1020 30 0 1 {name=l63 lab=B1}
C {lab_pin.sym} 980 0 0 0 {name=l64 lab=A1}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=MNA3 l=0.2u w=9.6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l65 lab=A1}
C {lab_pin.sym} 820 200 0 1 {name=l66 lab=VSS}
C {lab_pin.sym} 820 230 0 1 {name=l67 lab=SA}
C {lab_pin.sym} 780 200 0 0 {name=l68 lab=A3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=MNB3 l=0.2u w=9.6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l69 lab=B1}
C {lab_pin.sym} 1020 200 0 1 {name=l70 lab=VSS}
C {lab_pin.sym} 1020 230 0 1 {name=l71 lab=SB}
C {lab_pin.sym} 980 200 0 0 {name=l72 lab=B3}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MHNA1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l73 lab=A1}
C {lab_pin.sym} 20 400 0 1 {name=l74 lab=VSS}
C {lab_pin.sym} 20 430 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} -20 400 0 0 {name=l76 lab=RUN}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=MHNA2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l77 lab=A2}
C {lab_pin.sym} 220 400 0 1 {name=l78 lab=VSS}
C {lab_pin.sym} 220 430 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 180 400 0 0 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MHNA3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l81 lab=A3}
C {lab_pin.sym} 420 400 0 1 {name=l82 lab=VSS}
C {lab_pin.sym} 420 430 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 380 400 0 0 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=MHNB1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l85 lab=B1}
C {lab_pin.sym} 620 400 0 1 {name=l86 lab=VSS}
C {lab_pin.sym} 620 430 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 580 400 0 0 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=MHNB2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l89 lab=B2}
C {lab_pin.sym} 820 400 0 1 {name=l90 lab=VSS}
C {lab_pin.sym} 820 430 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 780 400 0 0 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 0 {name=MHNB3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 370 0 1 {name=l93 lab=B3}
C {lab_pin.sym} 1020 400 0 1 {name=l94 lab=VSS}
C {lab_pin.sym} 1020 430 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 980 400 0 0 {name=l96 lab=RUN}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 550 0 0 {name=MHPA1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 520 0 1 {name=l97 lab=VCORE}
C {lab_pin.sym} 20 550 0 1 {name=l98 lab=VCORE}
C {lab_pin.sym} 20 580 0 1 {name=l99 lab=A1}
C {lab_pin.sym} -20 550 0 0 {name=l100 lab=VCORE}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 550 0 0 {name=MHPA2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 520 0 1 {name=l101 lab=VCORE}
C {lab_pin.sym} 220 550 0 1 {name=l102 lab=VCORE}
C {lab_pin.sym} 220 580 0 1 {name=l103 lab=A2}
C {lab_pin.sym} 180 550 0 0 {name=l104 lab=VCORE}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 550 0 0 {name=MHPA3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 520 0 1 {name=l105 lab=VCORE}
C {lab_pin.sym} 420 550 0 1 {name=l106 lab=VCORE}
C {lab_pin.sym} 420 580 0 1 {name=l107 lab=A3}
C {lab_pin.sym} 380 550 0 0 {name=l108 lab=VCORE}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 550 0 0 {name=MHPB1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 520 0 1 {name=l109 lab=VCORE}
C {lab_pin.sym} 620 550 0 1 {name=l110 lab=VCORE}
C {lab_pin.sym} 620 580 0 1 {name=l111 lab=B1}
C {lab_pin.sym} 580 550 0 0 {name=l112 lab=RUNB}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 550 0 0 {name=MHPB2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 520 0 1 {name=l113 lab=VCORE}
C {lab_pin.sym} 820 550 0 1 {name=l114 lab=VCORE}
C {lab_pin.sym} 820 580 0 1 {name=l115 lab=B2}
C {lab_pin.sym} 780 550 0 0 {name=l116 lab=VCORE}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 550 0 0 {name=MHPB3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 520 0 1 {name=l117 lab=VCORE}
C {lab_pin.sym} 1020 550 0 1 {name=l118 lab=VCORE}
C {lab_pin.sym} 1020 580 0 1 {name=l119 lab=B3}
C {lab_pin.sym} 980 550 0 0 {name=l120 lab=VCORE}
C {iopin.sym} -300 -250 0 0 {name=p1 lab=A1}
C {iopin.sym} -300 -220 0 0 {name=p2 lab=A2}
C {iopin.sym} -300 -190 0 0 {name=p3 lab=A3}
C {iopin.sym} -300 -160 0 0 {name=p4 lab=B1}
C {iopin.sym} -300 -130 0 0 {name=p5 lab=B2}
C {iopin.sym} -300 -100 0 0 {name=p6 lab=B3}
C {iopin.sym} -300 -70 0 0 {name=p7 lab=SA}
C {iopin.sym} -300 -40 0 0 {name=p8 lab=SB}
C {ipin.sym} -300 -10 0 0 {name=p9 lab=VTUNE}
C {ipin.sym} -300 20 0 0 {name=p10 lab=RUN}
C {ipin.sym} -300 50 0 0 {name=p11 lab=RUNB}
C {iopin.sym} -300 80 0 0 {name=p12 lab=VCORE}
C {iopin.sym} -300 110 0 0 {name=p13 lab=VSS}
