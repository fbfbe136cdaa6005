v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
w0_squarer.sch  w0 squarer, A against B, parked by RUNB
------------------------------------------------------------} -580 -460 0 0 0.4 0.4 {}
T {ports} -560 -320 0 0 0.3 0.3 {}
T {A path} -420 -180 0 0 0.3 0.3 {}
T {B path} -420 130 0 0 0.3 0.3 {}
T {keepers} 280 -180 0 0 0.3 0.3 {}
T {replica bias} -420 470 0 0 0.3 0.3 {}
T {park control} 60 470 0 0 0.3 0.3 {}
T {2u x 2u, 6.3 fF. Every ring node
drives INP of its own copy and INN
of its twin, so it still sees about
the 8 fF of one 14 fF coupling.} -580 -60 0 0 0.2 0.2 {}
T {0.5u x 300u, 154 kohm from the
replica, about 3 ns with the
20 fF on GA.} -460 -280 0 0 0.2 0.2 {}
T {0.45u/0.3u at minimum L, the
replica's size, so GA and GB
rest at the trip point.} -300 120 0 0 0.2 0.2 {}
T {Each ring node alone is high for
44% of the period. The weak cross-
coupled pair lets YA and YB swap
only where XA minus XB crosses,
which is where A1 minus B1 crosses,
so W0 has a 50% duty.} 520 -100 0 0 0.2 0.2 {}
T {Keepers are opened while parked,
where YA and YB are both high.} 520 280 0 0 0.2 0.2 {}
T {Kit inverter ratio, 1.12u/0.74u,
for the divider clock pin. OB is
its twin, so YA and YB carry the
same load.} -40 120 0 0 0.2 0.2 {}
T {RUNB low (rings held, EN low or VDD
absent) opens the replica and pulls
BIAS, and through RA and RB also GA
and GB, to VDDD. Every stage then
has its input at a rail and W0
rests low with no static current.} -580 860 0 0 0.2 0.2 {}
T {0.15u/1u, long, because RUNB
comes from VDD and may sit 0.18 V
below VDDD while running.} 200 680 0 0 0.2 0.2 {}
C {devices/iopin.sym} -540 -280 0 0 {name=p1 lab=VDDD}
C {devices/iopin.sym} -540 -250 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -520 -220 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -520 -190 0 0 {name=p4 lab=INN}
C {devices/ipin.sym} -520 -160 0 0 {name=p5 lab=RUNB}
C {devices/opin.sym} -540 -130 0 0 {name=p6 lab=OUT}
C {sg13g2_pr/cap_cmim.sym} -400 -100 0 0 {name=CA model=cap_cmim w=2e-6 l=2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -400 -130 0 0 {name=l1 sig_type=std_logic lab=INP}
N -400 -70 -400 0 {lab=GA}
N -400 0 -320 0 {lab=GA}
N -320 0 -260 0 {lab=GA}
C {sg13g2_pr/rppd.sym} -320 -60 0 0 {name=RA w=0.5e-6 l=300e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -320 -90 0 0 {name=l2 sig_type=std_logic lab=BIAS}
N -320 -30 -320 0 {lab=GA}
C {sg13g2_pr/sg13_lv_pmos.sym} -240 -60 0 0 {name=MPA l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -220 -90 0 1 {name=l3 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} -220 -60 0 1 {name=l4 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -240 60 0 0 {name=MNA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -220 90 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -220 60 0 1 {name=l6 sig_type=std_logic lab=VSS}
N -260 -60 -260 0 {lab=GA}
N -260 0 -260 60 {lab=GA}
N -220 -30 -220 0 {lab=XA}
N -220 0 -220 30 {lab=XA}
N -220 0 -140 0 {lab=XA}
C {sg13g2_pr/sg13_lv_pmos.sym} -120 -60 0 0 {name=MP2A l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -100 -90 0 1 {name=l7 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} -100 -60 0 1 {name=l8 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 60 0 0 {name=MN2A l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -100 90 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -100 60 0 1 {name=l10 sig_type=std_logic lab=VSS}
N -140 -60 -140 0 {lab=XA}
N -140 0 -140 60 {lab=XA}
N -100 -30 -100 0 {lab=YA}
N -100 0 -100 30 {lab=YA}
N -100 0 -20 0 {lab=YA}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MP3 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l11 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l12 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MN3 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 90 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 60 0 1 {name=l14 sig_type=std_logic lab=VSS}
N -20 -60 -20 0 {lab=YA}
N -20 0 -20 60 {lab=YA}
N 20 -30 20 0 {lab=OUT}
N 20 0 20 30 {lab=OUT}
N 20 0 100 0 {lab=OUT}
C {devices/lab_pin.sym} 100 0 0 1 {name=l15 sig_type=std_logic lab=OUT}
C {sg13g2_pr/cap_cmim.sym} -400 200 0 0 {name=CB model=cap_cmim w=2e-6 l=2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -400 170 0 0 {name=l16 sig_type=std_logic lab=INN}
N -400 230 -400 300 {lab=GB}
N -400 300 -320 300 {lab=GB}
N -320 300 -260 300 {lab=GB}
C {sg13g2_pr/rppd.sym} -320 240 0 0 {name=RB w=0.5e-6 l=300e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -320 210 0 0 {name=l17 sig_type=std_logic lab=BIAS}
N -320 270 -320 300 {lab=GB}
C {sg13g2_pr/sg13_lv_pmos.sym} -240 240 0 0 {name=MPB l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -220 210 0 1 {name=l18 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} -220 240 0 1 {name=l19 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -240 360 0 0 {name=MNB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -220 390 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -220 360 0 1 {name=l21 sig_type=std_logic lab=VSS}
N -260 240 -260 300 {lab=GB}
N -260 300 -260 360 {lab=GB}
N -220 270 -220 300 {lab=XB}
N -220 300 -220 330 {lab=XB}
N -220 300 -140 300 {lab=XB}
C {sg13g2_pr/sg13_lv_pmos.sym} -120 240 0 0 {name=MP2B l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -100 210 0 1 {name=l22 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} -100 240 0 1 {name=l23 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 360 0 0 {name=MN2B l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -100 390 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -100 360 0 1 {name=l25 sig_type=std_logic lab=VSS}
N -140 240 -140 300 {lab=XB}
N -140 300 -140 360 {lab=XB}
N -100 270 -100 300 {lab=YB}
N -100 300 -100 330 {lab=YB}
N -100 300 -20 300 {lab=YB}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 240 0 0 {name=MP3B l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 210 0 1 {name=l26 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 20 240 0 1 {name=l27 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 360 0 0 {name=MN3B l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 390 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 360 0 1 {name=l29 sig_type=std_logic lab=VSS}
N -20 240 -20 300 {lab=YB}
N -20 300 -20 360 {lab=YB}
N 20 270 20 300 {lab=OB}
N 20 300 20 330 {lab=OB}
N 20 300 100 300 {lab=OB}
C {devices/lab_pin.sym} 100 300 0 1 {name=l30 sig_type=std_logic lab=OB}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -60 0 0 {name=MPKA l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -90 0 1 {name=l31 sig_type=std_logic lab=KP}
C {devices/lab_pin.sym} 320 -60 0 1 {name=l32 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 60 0 0 {name=MNKA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 90 0 1 {name=l33 sig_type=std_logic lab=KN}
C {devices/lab_pin.sym} 320 60 0 1 {name=l34 sig_type=std_logic lab=VSS}
N 280 -60 280 0 {lab=YB}
N 280 0 280 60 {lab=YB}
C {devices/lab_pin.sym} 280 0 0 0 {name=l35 sig_type=std_logic lab=YB}
N 320 -30 320 0 {lab=YA}
N 320 0 320 30 {lab=YA}
N 320 0 380 0 {lab=YA}
C {devices/lab_pin.sym} 380 0 0 1 {name=l36 sig_type=std_logic lab=YA}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 240 0 0 {name=MPKB l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 210 0 1 {name=l37 sig_type=std_logic lab=KP}
C {devices/lab_pin.sym} 320 240 0 1 {name=l38 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 360 0 0 {name=MNKB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 390 0 1 {name=l39 sig_type=std_logic lab=KN}
C {devices/lab_pin.sym} 320 360 0 1 {name=l40 sig_type=std_logic lab=VSS}
N 280 240 280 300 {lab=YA}
N 280 300 280 360 {lab=YA}
C {devices/lab_pin.sym} 280 300 0 0 {name=l41 sig_type=std_logic lab=YA}
N 320 270 320 300 {lab=YB}
N 320 300 320 330 {lab=YB}
N 320 300 380 300 {lab=YB}
C {devices/lab_pin.sym} 380 300 0 1 {name=l42 sig_type=std_logic lab=YB}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -90 0 0 {name=MPKS l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 460 -120 0 1 {name=l43 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 460 -90 0 1 {name=l44 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 460 -60 0 1 {name=l45 sig_type=std_logic lab=KP}
C {devices/lab_pin.sym} 420 -90 0 0 {name=l46 sig_type=std_logic lab=PARK}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 390 0 0 {name=MNKS l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 460 360 0 1 {name=l47 sig_type=std_logic lab=KN}
C {devices/lab_pin.sym} 460 390 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 460 420 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 390 0 0 {name=l50 sig_type=std_logic lab=RUNB}
C {sg13g2_pr/sg13_lv_pmos.sym} -240 560 0 0 {name=MPR l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -220 530 0 1 {name=l51 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} -220 560 0 1 {name=l52 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -240 680 0 0 {name=MNR l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -220 680 0 1 {name=l53 sig_type=std_logic lab=VSS}
N -260 560 -260 620 {lab=BIAS}
N -260 620 -260 680 {lab=BIAS}
N -220 590 -220 620 {lab=BIAS}
N -220 620 -220 650 {lab=BIAS}
N -260 620 -220 620 {lab=BIAS}
N -320 620 -260 620 {lab=BIAS}
C {devices/lab_pin.sym} -320 620 0 0 {name=l54 sig_type=std_logic lab=BIAS}
N -220 710 -220 740 {lab=NR}
N -220 740 -220 770 {lab=NR}
C {devices/lab_pin.sym} -220 740 0 1 {name=l73 sig_type=std_logic lab=NR}
C {sg13g2_pr/sg13_lv_nmos.sym} -240 800 0 0 {name=MNRS l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -220 830 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -220 800 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -260 800 0 0 {name=l57 sig_type=std_logic lab=RUNB}
C {sg13g2_pr/sg13_lv_pmos.sym} -120 560 0 0 {name=MPRP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -100 530 0 1 {name=l58 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} -100 560 0 1 {name=l59 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} -140 560 0 0 {name=l60 sig_type=std_logic lab=RUNB}
N -100 590 -100 620 {lab=BIAS}
N -100 620 -220 620 {lab=BIAS}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 560 0 0 {name=MPK l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 140 530 0 1 {name=l61 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 140 560 0 1 {name=l62 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 680 0 0 {name=MNK l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 140 710 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 140 680 0 1 {name=l64 sig_type=std_logic lab=VSS}
N 100 560 100 620 {lab=RUNB}
N 100 620 100 680 {lab=RUNB}
N 60 620 100 620 {lab=RUNB}
C {devices/lab_pin.sym} 60 620 0 0 {name=l65 sig_type=std_logic lab=RUNB}
N 140 590 140 620 {lab=PARK}
N 140 620 140 650 {lab=PARK}
N 140 620 200 620 {lab=PARK}
C {devices/lab_pin.sym} 200 620 0 1 {name=l66 sig_type=std_logic lab=PARK}
C {devices/lab_pin.sym} -260 0 0 0 {name=l67 sig_type=std_logic lab=GA}
C {devices/lab_pin.sym} -140 0 0 0 {name=l68 sig_type=std_logic lab=XA}
C {devices/lab_pin.sym} -20 0 0 0 {name=l69 sig_type=std_logic lab=YA}
C {devices/lab_pin.sym} -260 300 0 0 {name=l70 sig_type=std_logic lab=GB}
C {devices/lab_pin.sym} -140 300 0 0 {name=l71 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} -20 300 0 0 {name=l72 sig_type=std_logic lab=YB}
