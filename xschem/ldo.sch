v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
ldo.sch  capless core regulator, VCORE 0.9 V
------------------------------------------------------------} -560 -700 0 0 0.4 0.4 {}
T {ports} -540 -560 0 0 0.3 0.3 {}
C {devices/iopin.sym} -520 -520 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -520 -490 0 0 {name=p2 lab=VCORE}
C {devices/iopin.sym} -520 -460 0 0 {name=p3 lab=VSS}
C {devices/ipin.sym} -500 -430 0 0 {name=p4 lab=VREF}
C {devices/ipin.sym} -500 -400 0 0 {name=p5 lab=EN}
C {devices/ipin.sym} -500 -370 0 0 {name=p6 lab=IOTA}
T {error amplifier} -120 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MP_MIR l=0.5u w=32u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -300 0 0 {name=MP_OUT l=0.5u w=32u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 260 -330 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 260 -300 0 1 {name=l4 sig_type=std_logic lab=VDD}
N -20 -300 -20 -240 {lab=MIR}
N -20 -240 20 -240 {lab=MIR}
N 20 -270 20 -240 {lab=MIR}
N 20 -240 20 -190 {lab=MIR}
N 20 -240 200 -240 {lab=MIR}
N 200 -240 200 -300 {lab=MIR}
N 200 -300 220 -300 {lab=MIR}
C {devices/lab_pin.sym} -20 -240 0 0 {name=l5 sig_type=std_logic lab=MIR}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -160 0 0 {name=MN_FB l=1u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 -160 0 0 {name=l6 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 20 -160 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -160 0 0 {name=MN_REF l=1u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -160 0 0 {name=l8 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 260 -160 0 1 {name=l9 sig_type=std_logic lab=VSS}
N 260 -270 260 -230 {lab=PG}
N 260 -230 260 -190 {lab=PG}
N 260 -230 360 -230 {lab=PG}
N 360 -230 360 -300 {lab=PG}
N 360 -300 380 -300 {lab=PG}
C {devices/lab_pin.sym} 360 -230 0 1 {name=l10 sig_type=std_logic lab=PG}
N 20 -130 20 -100 {lab=TAIL}
N 260 -130 260 -100 {lab=TAIL}
N 20 -100 140 -100 {lab=TAIL}
N 140 -100 260 -100 {lab=TAIL}
N 140 -100 140 -70 {lab=TAIL}
C {devices/lab_pin.sym} 140 -100 0 1 {name=l11 sig_type=std_logic lab=TAIL}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 -40 0 0 {name=MN_TAIL l=1u w=400u ng=80 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 140 -10 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 140 -40 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -40 0 0 {name=MN_DIO l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -80 -10 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -80 -40 0 1 {name=l15 sig_type=std_logic lab=VSS}
N -80 -70 -80 -90 {lab=IOTA}
N -80 -90 -80 -110 {lab=IOTA}
N -80 -90 -120 -90 {lab=IOTA}
N -120 -90 -120 -40 {lab=IOTA}
N -120 -40 -120 20 {lab=IOTA}
N -120 20 100 20 {lab=IOTA}
N 100 20 100 -40 {lab=IOTA}
C {devices/lab_pin.sym} -80 -110 0 1 {name=l16 sig_type=std_logic lab=IOTA}
T {short L for a high mirror pole,
width scaled with the tail} -40 -400 0 0 0.2 0.2 {}
T {narrow pair, so little drain
conductance reaches PG} -200 -200 0 0 0.2 0.2 {}
T {20 x MN_DIO, 200 uA for loop gain
at 20 MHz, VDS near 0.12 V at ss -40 C} 180 -30 0 0 0.2 0.2 {}
T {takes IOTA, 10 uA} -260 -60 0 0 0.2 0.2 {}
T {pass device} 360 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=MP_PASS l=0.5u w=200u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l18 sig_type=std_logic lab=VDD}
N 420 -270 420 -200 {lab=VCORE}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -440 0 0 {name=MP_OFF l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -470 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 -440 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 -440 0 0 {name=l21 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 420 -410 0 1 {name=l22 sig_type=std_logic lab=PG}
T {0.7 mA at 0.24 V drop with the
gate near 0.5 V, ss -40 C} 460 -320 0 0 0.2 0.2 {}
T {gate to VDD while EN is low} 460 -460 0 0 0.2 0.2 {}
T {feedback divider} 560 -280 0 0 0.3 0.3 {}
N 420 -200 600 -200 {lab=VCORE}
C {devices/lab_pin.sym} 420 -200 0 0 {name=l23 sig_type=std_logic lab=VCORE}
N 600 -200 700 -200 {lab=VCORE}
N 600 -200 600 -170 {lab=VCORE}
C {sg13g2_pr/rppd.sym} 600 -140 0 0 {name=R_TOP w=0.5u l=97u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 600 -110 600 -100 {lab=FB}
N 600 -100 600 -90 {lab=FB}
N 600 -100 700 -100 {lab=FB}
C {devices/lab_pin.sym} 600 -100 0 0 {name=l24 sig_type=std_logic lab=FB}
C {sg13g2_pr/cap_cmim.sym} 700 -140 0 0 {name=C_FF model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
N 700 -200 700 -170 {lab=VCORE}
N 700 -110 700 -100 {lab=FB}
C {sg13g2_pr/rppd.sym} 600 -60 0 0 {name=R_BOT1 w=0.5u l=97u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 600 -30 600 -20 {lab=DIV}
N 600 -20 600 -10 {lab=DIV}
C {devices/lab_pin.sym} 600 -20 0 0 {name=l25 sig_type=std_logic lab=DIV}
C {sg13g2_pr/rppd.sym} 600 20 0 0 {name=R_BOT2 w=0.5u l=97u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 50 0 0 {name=l26 sig_type=std_logic lab=VSS}
T {units of 50 kohm, 6 uA} 480 60 0 0 0.2 0.2 {}
T {cancels the pole of the divider
with the MN_FB gate} 740 -60 0 0 0.2 0.2 {}
T {decoupling} 860 -280 0 0 0.3 0.3 {}
N 700 -200 800 -200 {lab=VCORE}
N 800 -200 900 -200 {lab=VCORE}
C {sg13g2_pr/cap_cmim.sym} 800 -140 0 0 {name=C_DIR model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
N 800 -200 800 -170 {lab=VCORE}
C {devices/lab_pin.sym} 800 -110 0 0 {name=l27 sig_type=std_logic lab=VSS}
T {2 pF} 820 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 -140 0 0 {name=R_ZERO w=4u l=1.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 900 -200 900 -170 {lab=VCORE}
N 900 -110 900 -80 {lab=ZC}
C {devices/lab_pin.sym} 900 -80 0 0 {name=l28 sig_type=std_logic lab=ZC}
T {loop zero, about 115 ohm, cut
for phase margin at the higher
OTA gain} 940 -220 0 0 0.2 0.2 {}
T {nine of 15 pF} 1000 20 0 0 0.2 0.2 {}
N 900 -80 1000 -80 {lab=ZC}
C {sg13g2_pr/cap_cmim.sym} 1000 -50 0 0 {name=C_MAIN1 model=cap_cmim w=100u l=100u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -20 0 0 {name=l29 sig_type=std_logic lab=VSS}
N 1000 -80 1080 -80 {lab=ZC}
C {sg13g2_pr/cap_cmim.sym} 1080 -50 0 0 {name=C_MAIN2 model=cap_cmim w=100u l=100u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1080 -20 0 0 {name=l30 sig_type=std_logic lab=VSS}
N 1080 -80 1160 -80 {lab=ZC}
C {sg13g2_pr/cap_cmim.sym} 1160 -50 0 0 {name=C_MAIN3 model=cap_cmim w=100u l=100u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1160 -20 0 0 {name=l31 sig_type=std_logic lab=VSS}
N 1160 -80 1240 -80 {lab=ZC}
C {sg13g2_pr/cap_cmim.sym} 1240 -50 0 0 {name=C_MAIN4 model=cap_cmim w=100u l=100u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1240 -20 0 0 {name=l32 sig_type=std_logic lab=VSS}
N 1240 -80 1320 -80 {lab=ZC}
C {sg13g2_pr/cap_cmim.sym} 1320 -50 0 0 {name=C_MAIN5 model=cap_cmim w=100u l=100u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -20 0 0 {name=l33 sig_type=std_logic lab=VSS}
N 1320 -80 1400 -80 {lab=ZC}
C {sg13g2_pr/cap_cmim.sym} 1400 -50 0 0 {name=C_MAIN6 model=cap_cmim w=100u l=100u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -20 0 0 {name=l34 sig_type=std_logic lab=VSS}
N 1400 -80 1480 -80 {lab=ZC}
C {sg13g2_pr/cap_cmim.sym} 1480 -50 0 0 {name=C_MAIN7 model=cap_cmim w=100u l=100u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1480 -20 0 0 {name=l35 sig_type=std_logic lab=VSS}
N 1480 -80 1560 -80 {lab=ZC}
C {sg13g2_pr/cap_cmim.sym} 1560 -50 0 0 {name=C_MAIN8 model=cap_cmim w=100u l=100u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1560 -20 0 0 {name=l36 sig_type=std_logic lab=VSS}
N 1560 -80 1640 -80 {lab=ZC}
C {sg13g2_pr/cap_cmim.sym} 1640 -50 0 0 {name=C_MAIN9 model=cap_cmim w=100u l=100u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1640 -20 0 0 {name=l37 sig_type=std_logic lab=VSS}
