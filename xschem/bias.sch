v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
bias.sch  bias mirrors, VCTRL converter and start release
------------------------------------------------------------
Typed out by xschem/gen/bias_cell.py, do not edit by hand.} -560 -420 0 0 0.4 0.4 {}
C {iopin.sym} -500 -250 0 0 {name=p1 lab=VDD}
C {iopin.sym} -500 -220 0 0 {name=p2 lab=VCORE}
C {iopin.sym} -500 -190 0 0 {name=p3 lab=VSS}
C {iopin.sym} -500 -160 0 0 {name=p4 lab=IREF}
C {ipin.sym} -500 -130 0 0 {name=p5 lab=VREF}
C {ipin.sym} -500 -100 0 0 {name=p6 lab=VCTRL}
C {ipin.sym} -500 -70 0 0 {name=p7 lab=EN}
C {opin.sym} -500 -40 0 1 {name=p8 lab=IOTA}
C {opin.sym} -500 -10 0 1 {name=p9 lab=IBUF}
C {opin.sym} -500 20 0 1 {name=p10 lab=VTUNE}
C {opin.sym} -500 50 0 1 {name=p11 lab=RUN}
C {opin.sym} -500 80 0 1 {name=p12 lab=RUNB}
T {reference and enable
----------------------------------------} -60 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -190 0 0 {name=MN_IREF l=2u w=5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 -220 20 -250 {lab=IREF}
C {lab_pin.sym} 20 -250 0 1 {name=l1 sig_type=std_logic lab=IREF}
C {lab_pin.sym} -20 -190 0 0 {name=l2 sig_type=std_logic lab=IREF}
N 20 -160 20 -130 {lab=VSS}
C {lab_pin.sym} 20 -130 0 1 {name=l3 sig_type=std_logic lab=VSS}
N 20 -190 60 -190 {lab=VSS}
C {lab_pin.sym} 60 -190 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {five 1u/2u units, stays biased
while EN is low} 110 -230 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP_ENB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 -30 20 -60 {lab=VDD}
C {lab_pin.sym} 20 -60 0 1 {name=l5 sig_type=std_logic lab=VDD}
N 20 30 20 60 {lab=ENB}
C {lab_pin.sym} 20 60 0 1 {name=l6 sig_type=std_logic lab=ENB}
C {lab_pin.sym} -20 0 0 0 {name=l7 sig_type=std_logic lab=EN}
N 20 0 60 0 {lab=VDD}
C {lab_pin.sym} 60 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 190 0 0 {name=MN_ENB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 160 20 130 {lab=ENB}
C {lab_pin.sym} 20 130 0 1 {name=l9 sig_type=std_logic lab=ENB}
C {lab_pin.sym} -20 190 0 0 {name=l10 sig_type=std_logic lab=EN}
N 20 220 20 250 {lab=VSS}
C {lab_pin.sym} 20 250 0 1 {name=l11 sig_type=std_logic lab=VSS}
N 20 190 60 190 {lab=VSS}
C {lab_pin.sym} 60 190 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {VDD mirror
----------------------------------------} 560 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -190 0 0 {name=MN_FEED l=2u w=5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
N 640 -220 640 -250 {lab=NFEED}
C {lab_pin.sym} 640 -250 0 1 {name=l13 sig_type=std_logic lab=NFEED}
C {lab_pin.sym} 600 -190 0 0 {name=l14 sig_type=std_logic lab=IREF}
N 640 -160 640 -130 {lab=VSS}
C {lab_pin.sym} 640 -130 0 1 {name=l15 sig_type=std_logic lab=VSS}
N 640 -190 680 -190 {lab=VSS}
C {lab_pin.sym} 680 -190 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {10 uA} 730 -230 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 0 0 0 {name=MN_FEEDSW l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 640 -30 640 -60 {lab=PB}
C {lab_pin.sym} 640 -60 0 1 {name=l17 sig_type=std_logic lab=PB}
C {lab_pin.sym} 600 0 0 0 {name=l18 sig_type=std_logic lab=EN}
N 640 30 640 60 {lab=NFEED}
C {lab_pin.sym} 640 60 0 1 {name=l19 sig_type=std_logic lab=NFEED}
N 640 0 680 0 {lab=VSS}
C {lab_pin.sym} 680 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 190 0 0 {name=MP_PB l=0.5u w=5u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
N 640 160 640 130 {lab=VDD}
C {lab_pin.sym} 640 130 0 1 {name=l21 sig_type=std_logic lab=VDD}
N 640 220 640 250 {lab=PB}
C {lab_pin.sym} 640 250 0 1 {name=l22 sig_type=std_logic lab=PB}
C {lab_pin.sym} 600 190 0 0 {name=l23 sig_type=std_logic lab=PB}
N 640 190 680 190 {lab=VDD}
C {lab_pin.sym} 680 190 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {five 1u/0.5u units at 2 uA,
short L so PB settles in 5 ns} 730 150 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 380 0 0 {name=MP_PBOFF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 640 350 640 320 {lab=VDD}
C {lab_pin.sym} 640 320 0 1 {name=l25 sig_type=std_logic lab=VDD}
N 640 410 640 440 {lab=PB}
C {lab_pin.sym} 640 440 0 1 {name=l26 sig_type=std_logic lab=PB}
C {lab_pin.sym} 600 380 0 0 {name=l27 sig_type=std_logic lab=EN}
N 640 380 680 380 {lab=VDD}
C {lab_pin.sym} 680 380 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 570 0 0 {name=MP_IBUF l=0.5u w=15u ng=15 m=1 model=sg13_lv_pmos spiceprefix=X}
N 640 540 640 510 {lab=VDD}
C {lab_pin.sym} 640 510 0 1 {name=l29 sig_type=std_logic lab=VDD}
N 640 600 640 630 {lab=NIBUF}
C {lab_pin.sym} 640 630 0 1 {name=l30 sig_type=std_logic lab=NIBUF}
C {lab_pin.sym} 600 570 0 0 {name=l31 sig_type=std_logic lab=PB}
N 640 570 680 570 {lab=VDD}
C {lab_pin.sym} 680 570 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {15 units, 30 uA} 730 530 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 760 0 0 {name=MP_IBUFSW l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 640 730 640 700 {lab=NIBUF}
C {lab_pin.sym} 640 700 0 1 {name=l33 sig_type=std_logic lab=NIBUF}
N 640 790 640 820 {lab=IBUF}
C {lab_pin.sym} 640 820 0 1 {name=l34 sig_type=std_logic lab=IBUF}
C {lab_pin.sym} 600 760 0 0 {name=l35 sig_type=std_logic lab=ENB}
N 640 760 680 760 {lab=VDD}
C {lab_pin.sym} 680 760 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 950 0 0 {name=MP_IOTA l=0.5u w=5u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
N 640 920 640 890 {lab=VDD}
C {lab_pin.sym} 640 890 0 1 {name=l37 sig_type=std_logic lab=VDD}
N 640 980 640 1010 {lab=NIOTA}
C {lab_pin.sym} 640 1010 0 1 {name=l38 sig_type=std_logic lab=NIOTA}
C {lab_pin.sym} 600 950 0 0 {name=l39 sig_type=std_logic lab=PB}
N 640 950 680 950 {lab=VDD}
C {lab_pin.sym} 680 950 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {five units, 10 uA} 730 910 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 -190 0 0 {name=MP_IOTASW l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1260 -220 1260 -250 {lab=NIOTA}
C {lab_pin.sym} 1260 -250 0 1 {name=l41 sig_type=std_logic lab=NIOTA}
N 1260 -160 1260 -130 {lab=IOTA}
C {lab_pin.sym} 1260 -130 0 1 {name=l42 sig_type=std_logic lab=IOTA}
C {lab_pin.sym} 1220 -190 0 0 {name=l43 sig_type=std_logic lab=ENB}
N 1260 -190 1300 -190 {lab=VDD}
C {lab_pin.sym} 1300 -190 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 0 0 0 {name=MP_OFFSET l=0.5u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1260 -30 1260 -60 {lab=VDD}
C {lab_pin.sym} 1260 -60 0 1 {name=l45 sig_type=std_logic lab=VDD}
N 1260 30 1260 60 {lab=ND}
C {lab_pin.sym} 1260 60 0 1 {name=l46 sig_type=std_logic lab=ND}
C {lab_pin.sym} 1220 0 0 0 {name=l47 sig_type=std_logic lab=PB}
N 1260 0 1300 0 {lab=VDD}
C {lab_pin.sym} 1300 0 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {1.6 uA, half of the tuning offset} 1350 -40 0 0 0.25 0.25 {layer=4}
T {VCTRL converter
----------------------------------------} 1800 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 -190 0 0 {name=MP_CONV l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1880 -220 1880 -250 {lab=VDD}
C {lab_pin.sym} 1880 -250 0 1 {name=l49 sig_type=std_logic lab=VDD}
N 1880 -160 1880 -130 {lab=PC}
C {lab_pin.sym} 1880 -130 0 1 {name=l50 sig_type=std_logic lab=PC}
C {lab_pin.sym} 1840 -190 0 0 {name=l51 sig_type=std_logic lab=PC}
N 1880 -190 1920 -190 {lab=VDD}
C {lab_pin.sym} 1920 -190 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 0 0 0 {name=MP_PCOFF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1880 -30 1880 -60 {lab=VDD}
C {lab_pin.sym} 1880 -60 0 1 {name=l53 sig_type=std_logic lab=VDD}
N 1880 30 1880 60 {lab=PC}
C {lab_pin.sym} 1880 60 0 1 {name=l54 sig_type=std_logic lab=PC}
C {lab_pin.sym} 1840 0 0 0 {name=l55 sig_type=std_logic lab=EN}
N 1880 0 1920 0 {lab=VDD}
C {lab_pin.sym} 1920 0 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 190 0 0 {name=MN_CONVSW l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1880 160 1880 130 {lab=PC}
C {lab_pin.sym} 1880 130 0 1 {name=l57 sig_type=std_logic lab=PC}
C {lab_pin.sym} 1840 190 0 0 {name=l58 sig_type=std_logic lab=EN}
N 1880 220 1880 250 {lab=NCD}
C {lab_pin.sym} 1880 250 0 1 {name=l59 sig_type=std_logic lab=NCD}
N 1880 190 1920 190 {lab=VSS}
C {lab_pin.sym} 1920 190 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 380 0 0 {name=MN_CONV l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1880 350 1880 320 {lab=NCD}
C {lab_pin.sym} 1880 320 0 1 {name=l61 sig_type=std_logic lab=NCD}
C {lab_pin.sym} 1840 380 0 0 {name=l62 sig_type=std_logic lab=VCTRL}
N 1880 410 1880 440 {lab=NCS}
C {lab_pin.sym} 1880 440 0 1 {name=l63 sig_type=std_logic lab=NCS}
N 1880 380 1920 380 {lab=VSS}
C {lab_pin.sym} 1920 380 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {half scale, cuts in near 0.3 V} 1970 340 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/rppd.sym} 1860 570 0 0 {name=R_CONV w=0.5u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1860 540 1860 510 {lab=NCS}
C {lab_pin.sym} 1860 510 0 1 {name=l65 sig_type=std_logic lab=NCS}
N 1860 600 1860 630 {lab=NCL}
C {lab_pin.sym} 1860 630 0 1 {name=l66 sig_type=std_logic lab=NCL}
T {10 kohm} 1970 530 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 760 0 0 {name=MN_LIMIT l=2u w=9u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1880 730 1880 700 {lab=NCL}
C {lab_pin.sym} 1880 700 0 1 {name=l67 sig_type=std_logic lab=NCL}
C {lab_pin.sym} 1840 760 0 0 {name=l68 sig_type=std_logic lab=IREF}
N 1880 790 1880 820 {lab=VSS}
C {lab_pin.sym} 1880 820 0 1 {name=l69 sig_type=std_logic lab=VSS}
N 1880 760 1920 760 {lab=VSS}
C {lab_pin.sym} 1920 760 0 1 {name=l70 sig_type=std_logic lab=VSS}
T {18 uA limit from IREF} 1970 720 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 950 0 0 {name=MP_CMIR l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1880 920 1880 890 {lab=VDD}
C {lab_pin.sym} 1880 890 0 1 {name=l71 sig_type=std_logic lab=VDD}
N 1880 980 1880 1010 {lab=ND}
C {lab_pin.sym} 1880 1010 0 1 {name=l72 sig_type=std_logic lab=ND}
C {lab_pin.sym} 1840 950 0 0 {name=l73 sig_type=std_logic lab=PC}
N 1880 950 1920 950 {lab=VDD}
C {lab_pin.sym} 1920 950 0 1 {name=l74 sig_type=std_logic lab=VDD}
T {VTUNE sink
----------------------------------------} 2420 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 -190 0 0 {name=MN_SDIO l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2500 -220 2500 -250 {lab=ND}
C {lab_pin.sym} 2500 -250 0 1 {name=l75 sig_type=std_logic lab=ND}
C {lab_pin.sym} 2460 -190 0 0 {name=l76 sig_type=std_logic lab=ND}
N 2500 -160 2500 -130 {lab=VSS}
C {lab_pin.sym} 2500 -130 0 1 {name=l77 sig_type=std_logic lab=VSS}
N 2500 -190 2540 -190 {lab=VSS}
C {lab_pin.sym} 2540 -190 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 0 0 0 {name=MN_SINK l=1u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2500 -30 2500 -60 {lab=VTUNE}
C {lab_pin.sym} 2500 -60 0 1 {name=l79 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 2460 0 0 0 {name=l80 sig_type=std_logic lab=ND}
N 2500 30 2500 60 {lab=VSS}
C {lab_pin.sym} 2500 60 0 1 {name=l81 sig_type=std_logic lab=VSS}
N 2500 0 2540 0 {lab=VSS}
C {lab_pin.sym} 2540 0 0 1 {name=l82 sig_type=std_logic lab=VSS}
T {x2 of MN_SDIO. VTUNE is near 0.12 V
at 29 uA, so the sink is wide and
near weak inversion} 2590 -40 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 2480 190 0 0 {name=MP_TUNE l=0.5u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2500 160 2500 130 {lab=VCORE}
C {lab_pin.sym} 2500 130 0 1 {name=l83 sig_type=std_logic lab=VCORE}
N 2500 220 2500 250 {lab=VTUNE}
C {lab_pin.sym} 2500 250 0 1 {name=l84 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 2460 190 0 0 {name=l85 sig_type=std_logic lab=VTUNE}
N 2500 190 2540 190 {lab=VCORE}
C {lab_pin.sym} 2540 190 0 1 {name=l86 sig_type=std_logic lab=VCORE}
T {matches the ring tuning devices} 2590 150 0 0 0.25 0.25 {layer=4}
T {release divider
----------------------------------------} 3040 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 3100 -190 0 0 {name=R_HYS w=0.5u l=78u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 3100 -220 3100 -250 {lab=VCORE}
C {lab_pin.sym} 3100 -250 0 1 {name=l87 sig_type=std_logic lab=VCORE}
N 3100 -160 3100 -130 {lab=NH}
C {lab_pin.sym} 3100 -130 0 1 {name=l88 sig_type=std_logic lab=NH}
T {shorted once RUN falls, so the
hold returns only below 0.78 V} 3210 -230 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 0 0 0 {name=MP_HYS l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3120 -30 3120 -60 {lab=VCORE}
C {lab_pin.sym} 3120 -60 0 1 {name=l89 sig_type=std_logic lab=VCORE}
N 3120 30 3120 60 {lab=NH}
C {lab_pin.sym} 3120 60 0 1 {name=l90 sig_type=std_logic lab=NH}
C {lab_pin.sym} 3080 0 0 0 {name=l91 sig_type=std_logic lab=RUN}
N 3120 0 3160 0 {lab=VCORE}
C {lab_pin.sym} 3160 0 0 1 {name=l92 sig_type=std_logic lab=VCORE}
C {sg13g2_pr/rppd.sym} 3100 190 0 0 {name=R_DT1 w=0.5u l=78u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 3100 160 3100 130 {lab=NH}
C {lab_pin.sym} 3100 130 0 1 {name=l93 sig_type=std_logic lab=NH}
N 3100 220 3100 250 {lab=NT1}
C {lab_pin.sym} 3100 250 0 1 {name=l94 sig_type=std_logic lab=NT1}
T {four 40 kohm units over ten,
release at 0.84 V} 3210 150 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/rppd.sym} 3100 380 0 0 {name=R_DT2 w=0.5u l=78u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 3100 350 3100 320 {lab=NT1}
C {lab_pin.sym} 3100 320 0 1 {name=l95 sig_type=std_logic lab=NT1}
N 3100 410 3100 440 {lab=NT2}
C {lab_pin.sym} 3100 440 0 1 {name=l96 sig_type=std_logic lab=NT2}
C {sg13g2_pr/rppd.sym} 3100 570 0 0 {name=R_DT3 w=0.5u l=78u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 3100 540 3100 510 {lab=NT2}
C {lab_pin.sym} 3100 510 0 1 {name=l97 sig_type=std_logic lab=NT2}
N 3100 600 3100 630 {lab=VDIV}
C {lab_pin.sym} 3100 630 0 1 {name=l98 sig_type=std_logic lab=VDIV}
C {sg13g2_pr/rppd.sym} 3100 760 0 0 {name=R_DB1 w=0.5u l=78u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 3100 730 3100 700 {lab=VDIV}
C {lab_pin.sym} 3100 700 0 1 {name=l99 sig_type=std_logic lab=VDIV}
N 3100 790 3100 820 {lab=NB1}
C {lab_pin.sym} 3100 820 0 1 {name=l100 sig_type=std_logic lab=NB1}
C {sg13g2_pr/rppd.sym} 3100 950 0 0 {name=R_DB2 w=0.5u l=78u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 3100 920 3100 890 {lab=NB1}
C {lab_pin.sym} 3100 890 0 1 {name=l101 sig_type=std_logic lab=NB1}
N 3100 980 3100 1010 {lab=NB2}
C {lab_pin.sym} 3100 1010 0 1 {name=l102 sig_type=std_logic lab=NB2}
C {sg13g2_pr/rppd.sym} 3720 -190 0 0 {name=R_DB3 w=0.5u l=78u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 3720 -220 3720 -250 {lab=NB2}
C {lab_pin.sym} 3720 -250 0 1 {name=l103 sig_type=std_logic lab=NB2}
N 3720 -160 3720 -130 {lab=NB3}
C {lab_pin.sym} 3720 -130 0 1 {name=l104 sig_type=std_logic lab=NB3}
C {sg13g2_pr/rppd.sym} 3720 0 0 0 {name=R_DB4 w=0.5u l=78u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 3720 -30 3720 -60 {lab=NB3}
C {lab_pin.sym} 3720 -60 0 1 {name=l105 sig_type=std_logic lab=NB3}
N 3720 30 3720 60 {lab=NB4}
C {lab_pin.sym} 3720 60 0 1 {name=l106 sig_type=std_logic lab=NB4}
C {sg13g2_pr/rppd.sym} 3720 190 0 0 {name=R_DB5 w=0.5u l=78u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 3720 160 3720 130 {lab=NB4}
C {lab_pin.sym} 3720 130 0 1 {name=l107 sig_type=std_logic lab=NB4}
N 3720 220 3720 250 {lab=NB5}
C {lab_pin.sym} 3720 250 0 1 {name=l108 sig_type=std_logic lab=NB5}
C {sg13g2_pr/rppd.sym} 3720 380 0 0 {name=R_DB6 w=0.5u l=78u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 3720 350 3720 320 {lab=NB5}
C {lab_pin.sym} 3720 320 0 1 {name=l109 sig_type=std_logic lab=NB5}
N 3720 410 3720 440 {lab=NB6}
C {lab_pin.sym} 3720 440 0 1 {name=l110 sig_type=std_logic lab=NB6}
C {sg13g2_pr/rppd.sym} 3720 570 0 0 {name=R_DB7 w=0.5u l=78u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 3720 540 3720 510 {lab=NB6}
C {lab_pin.sym} 3720 510 0 1 {name=l111 sig_type=std_logic lab=NB6}
N 3720 600 3720 630 {lab=NB7}
C {lab_pin.sym} 3720 630 0 1 {name=l112 sig_type=std_logic lab=NB7}
C {sg13g2_pr/rppd.sym} 3720 760 0 0 {name=R_DB8 w=0.5u l=78u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 3720 730 3720 700 {lab=NB7}
C {lab_pin.sym} 3720 700 0 1 {name=l113 sig_type=std_logic lab=NB7}
N 3720 790 3720 820 {lab=NB8}
C {lab_pin.sym} 3720 820 0 1 {name=l114 sig_type=std_logic lab=NB8}
C {sg13g2_pr/rppd.sym} 3720 950 0 0 {name=R_DB9 w=0.5u l=78u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 3720 920 3720 890 {lab=NB8}
C {lab_pin.sym} 3720 890 0 1 {name=l115 sig_type=std_logic lab=NB8}
N 3720 980 3720 1010 {lab=NB9}
C {lab_pin.sym} 3720 1010 0 1 {name=l116 sig_type=std_logic lab=NB9}
C {sg13g2_pr/rppd.sym} 4340 -190 0 0 {name=R_DB10 w=0.5u l=78u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 4340 -220 4340 -250 {lab=NB9}
C {lab_pin.sym} 4340 -250 0 1 {name=l117 sig_type=std_logic lab=NB9}
N 4340 -160 4340 -130 {lab=VSS}
C {lab_pin.sym} 4340 -130 0 1 {name=l118 sig_type=std_logic lab=VSS}
T {release comparator
----------------------------------------} 4900 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4960 -190 0 0 {name=MN_CTAIL l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4980 -220 4980 -250 {lab=NCTS}
C {lab_pin.sym} 4980 -250 0 1 {name=l119 sig_type=std_logic lab=NCTS}
C {lab_pin.sym} 4940 -190 0 0 {name=l120 sig_type=std_logic lab=IREF}
N 4980 -160 4980 -130 {lab=VSS}
C {lab_pin.sym} 4980 -130 0 1 {name=l121 sig_type=std_logic lab=VSS}
N 4980 -190 5020 -190 {lab=VSS}
C {lab_pin.sym} 5020 -190 0 1 {name=l122 sig_type=std_logic lab=VSS}
T {2 uA} 5070 -230 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 4960 0 0 0 {name=MN_CTAILSW l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4980 -30 4980 -60 {lab=CT}
C {lab_pin.sym} 4980 -60 0 1 {name=l123 sig_type=std_logic lab=CT}
C {lab_pin.sym} 4940 0 0 0 {name=l124 sig_type=std_logic lab=EN}
N 4980 30 4980 60 {lab=NCTS}
C {lab_pin.sym} 4980 60 0 1 {name=l125 sig_type=std_logic lab=NCTS}
N 4980 0 5020 0 {lab=VSS}
C {lab_pin.sym} 5020 0 0 1 {name=l126 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4960 190 0 0 {name=MN_CDIV l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4980 160 4980 130 {lab=CM}
C {lab_pin.sym} 4980 130 0 1 {name=l127 sig_type=std_logic lab=CM}
C {lab_pin.sym} 4940 190 0 0 {name=l128 sig_type=std_logic lab=VDIV}
N 4980 220 4980 250 {lab=CT}
C {lab_pin.sym} 4980 250 0 1 {name=l129 sig_type=std_logic lab=CT}
N 4980 190 5020 190 {lab=VSS}
C {lab_pin.sym} 5020 190 0 1 {name=l130 sig_type=std_logic lab=VSS}
T {long L for gain, as the trip
point is the inverter threshold} 5070 150 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 4960 380 0 0 {name=MN_CREF l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4980 350 4980 320 {lab=CMP}
C {lab_pin.sym} 4980 320 0 1 {name=l131 sig_type=std_logic lab=CMP}
C {lab_pin.sym} 4940 380 0 0 {name=l132 sig_type=std_logic lab=VREF}
N 4980 410 4980 440 {lab=CT}
C {lab_pin.sym} 4980 440 0 1 {name=l133 sig_type=std_logic lab=CT}
N 4980 380 5020 380 {lab=VSS}
C {lab_pin.sym} 5020 380 0 1 {name=l134 sig_type=std_logic lab=VSS}
T {holds CMP low until VDIV passes
VREF, also during a VDD ramp} 5070 340 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 4960 570 0 0 {name=MP_CM l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 4980 540 4980 510 {lab=VDD}
C {lab_pin.sym} 4980 510 0 1 {name=l135 sig_type=std_logic lab=VDD}
N 4980 600 4980 630 {lab=CM}
C {lab_pin.sym} 4980 630 0 1 {name=l136 sig_type=std_logic lab=CM}
C {lab_pin.sym} 4940 570 0 0 {name=l137 sig_type=std_logic lab=CM}
N 4980 570 5020 570 {lab=VDD}
C {lab_pin.sym} 5020 570 0 1 {name=l138 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4960 760 0 0 {name=MP_CMP l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 4980 730 4980 700 {lab=VDD}
C {lab_pin.sym} 4980 700 0 1 {name=l139 sig_type=std_logic lab=VDD}
N 4980 790 4980 820 {lab=CMP}
C {lab_pin.sym} 4980 820 0 1 {name=l140 sig_type=std_logic lab=CMP}
C {lab_pin.sym} 4940 760 0 0 {name=l141 sig_type=std_logic lab=CM}
N 4980 760 5020 760 {lab=VDD}
C {lab_pin.sym} 5020 760 0 1 {name=l142 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4960 950 0 0 {name=MN_CMPOFF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4980 920 4980 890 {lab=CMP}
C {lab_pin.sym} 4980 890 0 1 {name=l143 sig_type=std_logic lab=CMP}
C {lab_pin.sym} 4940 950 0 0 {name=l144 sig_type=std_logic lab=ENB}
N 4980 980 4980 1010 {lab=VSS}
C {lab_pin.sym} 4980 1010 0 1 {name=l145 sig_type=std_logic lab=VSS}
N 4980 950 5020 950 {lab=VSS}
C {lab_pin.sym} 5020 950 0 1 {name=l146 sig_type=std_logic lab=VSS}
T {RUN logic
----------------------------------------} 5520 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5580 -190 0 0 {name=MP_INV l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 5600 -220 5600 -250 {lab=VDD}
C {lab_pin.sym} 5600 -250 0 1 {name=l147 sig_type=std_logic lab=VDD}
N 5600 -160 5600 -130 {lab=CMPN}
C {lab_pin.sym} 5600 -130 0 1 {name=l148 sig_type=std_logic lab=CMPN}
C {lab_pin.sym} 5560 -190 0 0 {name=l149 sig_type=std_logic lab=CMP}
N 5600 -190 5640 -190 {lab=VDD}
C {lab_pin.sym} 5640 -190 0 1 {name=l150 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 5580 0 0 0 {name=MN_INV l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 5600 -30 5600 -60 {lab=CMPN}
C {lab_pin.sym} 5600 -60 0 1 {name=l151 sig_type=std_logic lab=CMPN}
C {lab_pin.sym} 5560 0 0 0 {name=l152 sig_type=std_logic lab=CMP}
N 5600 30 5600 60 {lab=VSS}
C {lab_pin.sym} 5600 60 0 1 {name=l153 sig_type=std_logic lab=VSS}
N 5600 0 5640 0 {lab=VSS}
C {lab_pin.sym} 5640 0 0 1 {name=l154 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 5580 190 0 0 {name=MP_NOR1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 5600 160 5600 130 {lab=VDD}
C {lab_pin.sym} 5600 130 0 1 {name=l155 sig_type=std_logic lab=VDD}
N 5600 220 5600 250 {lab=NNOR}
C {lab_pin.sym} 5600 250 0 1 {name=l156 sig_type=std_logic lab=NNOR}
C {lab_pin.sym} 5560 190 0 0 {name=l157 sig_type=std_logic lab=ENB}
N 5600 190 5640 190 {lab=VDD}
C {lab_pin.sym} 5640 190 0 1 {name=l158 sig_type=std_logic lab=VDD}
T {RUNB is EN and CMP} 5690 150 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 5580 380 0 0 {name=MP_NOR2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 5600 350 5600 320 {lab=NNOR}
C {lab_pin.sym} 5600 320 0 1 {name=l159 sig_type=std_logic lab=NNOR}
N 5600 410 5600 440 {lab=RUNB}
C {lab_pin.sym} 5600 440 0 1 {name=l160 sig_type=std_logic lab=RUNB}
C {lab_pin.sym} 5560 380 0 0 {name=l161 sig_type=std_logic lab=CMPN}
N 5600 380 5640 380 {lab=VDD}
C {lab_pin.sym} 5640 380 0 1 {name=l162 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 5580 570 0 0 {name=MN_NOR1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 5600 540 5600 510 {lab=RUNB}
C {lab_pin.sym} 5600 510 0 1 {name=l163 sig_type=std_logic lab=RUNB}
C {lab_pin.sym} 5560 570 0 0 {name=l164 sig_type=std_logic lab=ENB}
N 5600 600 5600 630 {lab=VSS}
C {lab_pin.sym} 5600 630 0 1 {name=l165 sig_type=std_logic lab=VSS}
N 5600 570 5640 570 {lab=VSS}
C {lab_pin.sym} 5640 570 0 1 {name=l166 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 5580 760 0 0 {name=MN_NOR2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 5600 730 5600 700 {lab=RUNB}
C {lab_pin.sym} 5600 700 0 1 {name=l167 sig_type=std_logic lab=RUNB}
C {lab_pin.sym} 5560 760 0 0 {name=l168 sig_type=std_logic lab=CMPN}
N 5600 790 5600 820 {lab=VSS}
C {lab_pin.sym} 5600 820 0 1 {name=l169 sig_type=std_logic lab=VSS}
N 5600 760 5640 760 {lab=VSS}
C {lab_pin.sym} 5640 760 0 1 {name=l170 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 5580 950 0 0 {name=MP_RUN l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 5600 920 5600 890 {lab=VDD}
C {lab_pin.sym} 5600 890 0 1 {name=l171 sig_type=std_logic lab=VDD}
N 5600 980 5600 1010 {lab=RUN}
C {lab_pin.sym} 5600 1010 0 1 {name=l172 sig_type=std_logic lab=RUN}
C {lab_pin.sym} 5560 950 0 0 {name=l173 sig_type=std_logic lab=RUNB}
N 5600 950 5640 950 {lab=VDD}
C {lab_pin.sym} 5640 950 0 1 {name=l174 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 6200 -190 0 0 {name=MN_RUN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 6220 -220 6220 -250 {lab=RUN}
C {lab_pin.sym} 6220 -250 0 1 {name=l175 sig_type=std_logic lab=RUN}
C {lab_pin.sym} 6180 -190 0 0 {name=l176 sig_type=std_logic lab=RUNB}
N 6220 -160 6220 -130 {lab=VSS}
C {lab_pin.sym} 6220 -130 0 1 {name=l177 sig_type=std_logic lab=VSS}
N 6220 -190 6260 -190 {lab=VSS}
C {lab_pin.sym} 6260 -190 0 1 {name=l178 sig_type=std_logic lab=VSS}
