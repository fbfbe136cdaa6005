v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================
 w0_squarer.sch    w0 squarer, AC-coupled inverter on a replica bias
==============================================================} -520 -440 0 0 0.4 0.4 {}
T {ports} -500 -320 0 0 0.3 0.3 {}
T {3u x 3u, 14 fF. About half of the
ring swing reaches G, and the ring
node sees about 8 fF. Bottom plate
(c1) faces G.} -420 -120 0 0 0.2 0.2 {}
T {0.5u x 300u, 154 kohm. About 5 ns
with the 30 fF on G. R1 is fed from B,
not from X, because the 305 MHz current
from X grows with VDDD and would move
the ring node load by 0.5 fF per 0.18 V.} -110 -340 0 0 0.2 0.2 {}
T {0.45u/0.3u at minimum L. The 1.5
ratio holds the trip point within
1% of VDDD/2 at every corner and
supply. Kept small because its gate
and Miller charge load the ring.} -160 150 0 0 0.2 0.2 {}
T {Kit inverter ratio, 1.12u/0.74u, for
the divider clock pin and 20 fF. Same
ratio as M1/M2, so both stages
trip at the same level.} 100 150 0 0 0.2 0.2 {}
T {While the ring is held, all three
inverters sit at their trip point. OUT
then rests near VDDD/2 and each copy
draws about 25 uA (80 uA at fast_hot).} 300 -70 0 0 0.2 0.2 {}
T {replica bias} -480 120 0 0 0.3 0.3 {}
T {Copy of M1/M2, same W and L, so B
holds the M1/M2 trip point at every
corner and supply and the duty stays
near 50%. A longer L would cut its
current, but it moves the trip point
away from M1/M2 and the duty falls
below 40% at fast_hot.} -480 460 0 0 0.2 0.2 {}
C {devices/iopin.sym} -480 -280 0 0 {name=p1 lab=VDDD}
C {devices/iopin.sym} -480 -250 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -460 -210 0 0 {name=p3 lab=IN}
C {devices/opin.sym} -480 -180 0 0 {name=p4 lab=OUT}
C {sg13g2_pr/cap_cmim.sym} -200 -60 0 0 {name=C1
model=cap_cmim
w=3e-6
l=3e-6
m=1
spiceprefix=X}
C {sg13g2_pr/rppd.sym} -120 -150 0 0 {name=R1
w=0.5e-6
l=300e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} -40 -60 0 0 {name=M1
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -40 60 0 0 {name=M2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -60 0 0 {name=M3
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 60 0 0 {name=M4
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N -200 -120 -200 -90 {lab=IN}
N -200 -30 -200 0 {lab=G}
N -200 0 -120 0 {lab=G}
N -120 0 -60 0 {lab=G}
N -120 -120 -120 0 {lab=G}
N -60 -60 -60 0 {lab=G}
N -60 0 -60 60 {lab=G}
N -20 -30 -20 0 {lab=X}
N -20 0 -20 30 {lab=X}
N -20 0 60 0 {lab=X}
N 60 -210 60 0 {lab=X}
N 60 0 100 0 {lab=X}
N 100 -60 100 0 {lab=X}
N 100 0 100 60 {lab=X}
N 140 -30 140 0 {lab=OUT}
N 140 0 140 30 {lab=OUT}
N 140 0 220 0 {lab=OUT}
N -20 -120 -20 -90 {lab=VDDD}
N -20 90 -20 120 {lab=VSS}
N 140 -120 140 -90 {lab=VDDD}
N 140 90 140 120 {lab=VSS}
C {devices/lab_pin.sym} -200 -120 0 0 {name=p5 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} -200 0 0 0 {name=p6 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 60 -210 0 1 {name=p7 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 220 0 0 1 {name=p8 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} -20 -120 0 0 {name=p9 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} -20 -60 0 1 {name=p10 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} -20 120 0 0 {name=p11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 60 0 1 {name=p12 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 140 -120 0 0 {name=p13 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 140 -60 0 1 {name=p14 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 140 120 0 0 {name=p15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 140 60 0 1 {name=p16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -380 240 0 0 {name=M5
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -380 360 0 0 {name=M6
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N -400 240 -400 300 {lab=B}
N -400 300 -400 360 {lab=B}
N -400 300 -360 300 {lab=B}
N -360 270 -360 300 {lab=B}
N -360 300 -360 330 {lab=B}
N -360 180 -360 210 {lab=VDDD}
N -360 390 -360 420 {lab=VSS}
C {devices/lab_pin.sym} -120 -180 0 0 {name=p17 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} -360 300 0 1 {name=p18 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} -360 180 0 0 {name=p19 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} -360 240 0 1 {name=p20 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} -360 420 0 0 {name=p21 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -360 360 0 1 {name=p22 sig_type=std_logic lab=VSS}
