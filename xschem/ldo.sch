v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
ldo.sch  capless core regulator, VCORE 0.9 V
------------------------------------------------------------
Typed out by xschem/gen/ldo_cell.py, do not edit by hand.} -560 -420 0 0 0.4 0.4 {}
C {iopin.sym} -500 -250 0 0 {name=p1 lab=VDD}
C {iopin.sym} -500 -220 0 0 {name=p2 lab=VCORE}
C {iopin.sym} -500 -190 0 0 {name=p3 lab=VSS}
C {ipin.sym} -500 -160 0 0 {name=p4 lab=VREF}
C {ipin.sym} -500 -130 0 0 {name=p5 lab=EN}
C {ipin.sym} -500 -100 0 0 {name=p6 lab=IOTA}
T {OTA tail
----------------------------------------} -60 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -190 0 0 {name=MN_DIO l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 -220 20 -250 {lab=IOTA}
C {lab_pin.sym} 20 -250 0 1 {name=l1 sig_type=std_logic lab=IOTA}
C {lab_pin.sym} -20 -190 0 0 {name=l2 sig_type=std_logic lab=IOTA}
N 20 -160 20 -130 {lab=VSS}
C {lab_pin.sym} 20 -130 0 1 {name=l3 sig_type=std_logic lab=VSS}
N 20 -190 60 -190 {lab=VSS}
C {lab_pin.sym} 60 -190 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {takes IOTA, 10 uA} 110 -230 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN_TAIL l=1u w=400u ng=80 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 -30 20 -60 {lab=TAIL}
C {lab_pin.sym} 20 -60 0 1 {name=l5 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -20 0 0 0 {name=l6 sig_type=std_logic lab=IOTA}
N 20 30 20 60 {lab=VSS}
C {lab_pin.sym} 20 60 0 1 {name=l7 sig_type=std_logic lab=VSS}
N 20 0 60 0 {lab=VSS}
C {lab_pin.sym} 60 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {20 x MN_DIO, 200 uA for loop gain
at 20 MHz, VDS near 0.12 V at ss -40 C} 110 -40 0 0 0.25 0.25 {layer=4}
T {error amplifier
----------------------------------------} 560 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -190 0 0 {name=MN_FB l=1u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 640 -220 640 -250 {lab=MIR}
C {lab_pin.sym} 640 -250 0 1 {name=l9 sig_type=std_logic lab=MIR}
C {lab_pin.sym} 600 -190 0 0 {name=l10 sig_type=std_logic lab=FB}
N 640 -160 640 -130 {lab=TAIL}
C {lab_pin.sym} 640 -130 0 1 {name=l11 sig_type=std_logic lab=TAIL}
N 640 -190 680 -190 {lab=VSS}
C {lab_pin.sym} 680 -190 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {narrow pair, so little drain
conductance reaches PG} 730 -230 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 0 0 0 {name=MN_REF l=1u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 640 -30 640 -60 {lab=PG}
C {lab_pin.sym} 640 -60 0 1 {name=l13 sig_type=std_logic lab=PG}
C {lab_pin.sym} 600 0 0 0 {name=l14 sig_type=std_logic lab=VREF}
N 640 30 640 60 {lab=TAIL}
C {lab_pin.sym} 640 60 0 1 {name=l15 sig_type=std_logic lab=TAIL}
N 640 0 680 0 {lab=VSS}
C {lab_pin.sym} 680 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 190 0 0 {name=MP_MIR l=0.5u w=32u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
N 640 160 640 130 {lab=VDD}
C {lab_pin.sym} 640 130 0 1 {name=l17 sig_type=std_logic lab=VDD}
N 640 220 640 250 {lab=MIR}
C {lab_pin.sym} 640 250 0 1 {name=l18 sig_type=std_logic lab=MIR}
C {lab_pin.sym} 600 190 0 0 {name=l19 sig_type=std_logic lab=MIR}
N 640 190 680 190 {lab=VDD}
C {lab_pin.sym} 680 190 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {short L for a high mirror pole,
width scaled with the tail} 730 150 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 380 0 0 {name=MP_OUT l=0.5u w=32u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
N 640 350 640 320 {lab=VDD}
C {lab_pin.sym} 640 320 0 1 {name=l21 sig_type=std_logic lab=VDD}
N 640 410 640 440 {lab=PG}
C {lab_pin.sym} 640 440 0 1 {name=l22 sig_type=std_logic lab=PG}
C {lab_pin.sym} 600 380 0 0 {name=l23 sig_type=std_logic lab=MIR}
N 640 380 680 380 {lab=VDD}
C {lab_pin.sym} 680 380 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {pass device
----------------------------------------} 1180 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 -190 0 0 {name=MP_PASS l=0.5u w=200u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1260 -220 1260 -250 {lab=VDD}
C {lab_pin.sym} 1260 -250 0 1 {name=l25 sig_type=std_logic lab=VDD}
N 1260 -160 1260 -130 {lab=VCORE}
C {lab_pin.sym} 1260 -130 0 1 {name=l26 sig_type=std_logic lab=VCORE}
C {lab_pin.sym} 1220 -190 0 0 {name=l27 sig_type=std_logic lab=PG}
N 1260 -190 1300 -190 {lab=VDD}
C {lab_pin.sym} 1300 -190 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {0.7 mA at 0.24 V drop with the
gate near 0.5 V, ss -40 C} 1350 -230 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 0 0 0 {name=MP_OFF l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1260 -30 1260 -60 {lab=VDD}
C {lab_pin.sym} 1260 -60 0 1 {name=l29 sig_type=std_logic lab=VDD}
N 1260 30 1260 60 {lab=PG}
C {lab_pin.sym} 1260 60 0 1 {name=l30 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1220 0 0 0 {name=l31 sig_type=std_logic lab=EN}
N 1260 0 1300 0 {lab=VDD}
C {lab_pin.sym} 1300 0 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {gate to VDD while EN is low} 1350 -40 0 0 0.25 0.25 {layer=4}
T {feedback divider
----------------------------------------} 1800 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1860 -190 0 0 {name=R_TOP w=0.5u l=97u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1860 -220 1860 -250 {lab=VCORE}
C {lab_pin.sym} 1860 -250 0 1 {name=l33 sig_type=std_logic lab=VCORE}
N 1860 -160 1860 -130 {lab=FB}
C {lab_pin.sym} 1860 -130 0 1 {name=l34 sig_type=std_logic lab=FB}
T {units of 50 kohm, 6 uA} 1970 -230 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/rppd.sym} 1860 0 0 0 {name=R_BOT1 w=0.5u l=97u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1860 -30 1860 -60 {lab=FB}
C {lab_pin.sym} 1860 -60 0 1 {name=l35 sig_type=std_logic lab=FB}
N 1860 30 1860 60 {lab=DIV}
C {lab_pin.sym} 1860 60 0 1 {name=l36 sig_type=std_logic lab=DIV}
C {sg13g2_pr/rppd.sym} 1860 190 0 0 {name=R_BOT2 w=0.5u l=97u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1860 160 1860 130 {lab=DIV}
C {lab_pin.sym} 1860 130 0 1 {name=l37 sig_type=std_logic lab=DIV}
N 1860 220 1860 250 {lab=VSS}
C {lab_pin.sym} 1860 250 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1860 380 0 0 {name=C_FF model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
N 1860 350 1860 320 {lab=VCORE}
C {lab_pin.sym} 1860 320 0 1 {name=l39 sig_type=std_logic lab=VCORE}
N 1860 410 1860 440 {lab=FB}
C {lab_pin.sym} 1860 440 0 1 {name=l40 sig_type=std_logic lab=FB}
T {cancels the pole of the divider
with the MN_FB gate} 1970 340 0 0 0.25 0.25 {layer=4}
T {decoupling
----------------------------------------} 2420 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 2480 -190 0 0 {name=R_ZERO w=4u l=1.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 2480 -220 2480 -250 {lab=VCORE}
C {lab_pin.sym} 2480 -250 0 1 {name=l41 sig_type=std_logic lab=VCORE}
N 2480 -160 2480 -130 {lab=ZC}
C {lab_pin.sym} 2480 -130 0 1 {name=l42 sig_type=std_logic lab=ZC}
T {loop zero, about 115 ohm, cut
for phase margin at the higher
OTA gain} 2590 -230 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 2480 0 0 0 {name=C_DIR model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
N 2480 -30 2480 -60 {lab=VCORE}
C {lab_pin.sym} 2480 -60 0 1 {name=l43 sig_type=std_logic lab=VCORE}
N 2480 30 2480 60 {lab=VSS}
C {lab_pin.sym} 2480 60 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {2 pF} 2590 -40 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 2480 190 0 0 {name=C_MAIN1 model=cap_cmim w=100u l=100u m=1 spiceprefix=X}
N 2480 160 2480 130 {lab=ZC}
C {lab_pin.sym} 2480 130 0 1 {name=l45 sig_type=std_logic lab=ZC}
N 2480 220 2480 250 {lab=VSS}
C {lab_pin.sym} 2480 250 0 1 {name=l46 sig_type=std_logic lab=VSS}
T {nine of 15 pF} 2590 150 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 2480 380 0 0 {name=C_MAIN2 model=cap_cmim w=100u l=100u m=1 spiceprefix=X}
N 2480 350 2480 320 {lab=ZC}
C {lab_pin.sym} 2480 320 0 1 {name=l47 sig_type=std_logic lab=ZC}
N 2480 410 2480 440 {lab=VSS}
C {lab_pin.sym} 2480 440 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2480 570 0 0 {name=C_MAIN3 model=cap_cmim w=100u l=100u m=1 spiceprefix=X}
N 2480 540 2480 510 {lab=ZC}
C {lab_pin.sym} 2480 510 0 1 {name=l49 sig_type=std_logic lab=ZC}
N 2480 600 2480 630 {lab=VSS}
C {lab_pin.sym} 2480 630 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2480 760 0 0 {name=C_MAIN4 model=cap_cmim w=100u l=100u m=1 spiceprefix=X}
N 2480 730 2480 700 {lab=ZC}
C {lab_pin.sym} 2480 700 0 1 {name=l51 sig_type=std_logic lab=ZC}
N 2480 790 2480 820 {lab=VSS}
C {lab_pin.sym} 2480 820 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2480 950 0 0 {name=C_MAIN5 model=cap_cmim w=100u l=100u m=1 spiceprefix=X}
N 2480 920 2480 890 {lab=ZC}
C {lab_pin.sym} 2480 890 0 1 {name=l53 sig_type=std_logic lab=ZC}
N 2480 980 2480 1010 {lab=VSS}
C {lab_pin.sym} 2480 1010 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 3100 -190 0 0 {name=C_MAIN6 model=cap_cmim w=100u l=100u m=1 spiceprefix=X}
N 3100 -220 3100 -250 {lab=ZC}
C {lab_pin.sym} 3100 -250 0 1 {name=l55 sig_type=std_logic lab=ZC}
N 3100 -160 3100 -130 {lab=VSS}
C {lab_pin.sym} 3100 -130 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 3100 0 0 0 {name=C_MAIN7 model=cap_cmim w=100u l=100u m=1 spiceprefix=X}
N 3100 -30 3100 -60 {lab=ZC}
C {lab_pin.sym} 3100 -60 0 1 {name=l57 sig_type=std_logic lab=ZC}
N 3100 30 3100 60 {lab=VSS}
C {lab_pin.sym} 3100 60 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 3100 190 0 0 {name=C_MAIN8 model=cap_cmim w=100u l=100u m=1 spiceprefix=X}
N 3100 160 3100 130 {lab=ZC}
C {lab_pin.sym} 3100 130 0 1 {name=l59 sig_type=std_logic lab=ZC}
N 3100 220 3100 250 {lab=VSS}
C {lab_pin.sym} 3100 250 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 3100 380 0 0 {name=C_MAIN9 model=cap_cmim w=100u l=100u m=1 spiceprefix=X}
N 3100 350 3100 320 {lab=ZC}
C {lab_pin.sym} 3100 320 0 1 {name=l61 sig_type=std_logic lab=ZC}
N 3100 410 3100 440 {lab=VSS}
C {lab_pin.sym} 3100 440 0 1 {name=l62 sig_type=std_logic lab=VSS}
