v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
x3_buffer.sch  x3 LO buffer, AC-coupled resistor-loaded pair
------------------------------------------------------------} -700 -560 0 0 0.4 0.4 {}
T {ports} -680 -440 0 0 0.3 0.3 {}
T {input coupling} -240 -230 0 0 0.3 0.3 {}
T {pair and loads} -20 -340 0 0 0.3 0.3 {}
T {tail mirror} -520 20 0 0 0.3 0.3 {}
T {replica half circuit} 520 -400 0 0 0.3 0.3 {}
T {28u x 28u, 1.18 pF each. About 0.9 of
the tank swing reaches the gate.
Bottom plate (c1) faces the gate to keep
its substrate parasitic off the tank.} -300 -330 0 0 0.2 0.2 {}
T {10 kohm. With C1 a 13 ns time
constant and a 12 MHz high-pass corner.} -300 140 0 0 0.2 0.2 {}
T {60u/0.13u, 30 fingers.
gm 5.9 mS at 430 uA per side.
Minimum L keeps Cgs and the
tank load down.} -10 240 0 0 0.2 0.2 {}
T {4u x 11u, 730 ohm. Sized for a gain
of 2 at fast_hot into 200 fF, after
drain capacitance and output
conductance.} 60 -290 0 0 0.2 0.2 {}
T {90u/1u, 60 fingers of the M4
unit, 30:1 to 900 uA. Long L keeps
the ratio error under 12% at VDS
0.21 V (slow_cold).} 240 140 0 0 0.2 0.2 {}
T {3u/1u, 2 fingers. Takes IBUF.} -540 240 0 0 0.2 0.2 {}
T {R5 is 30 x R1, M5 one finger of M1
and M6 one unit of M4 (15 uA), so VB
sits at the output common mode and
tracks supply and resistor corners.
VB settles slowly after IBUF starts
(R5 with C1 and C2, about 55 ns), but
the gain does not depend on it.} 700 -350 0 0 0.2 0.2 {}
C {devices/iopin.sym} -660 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -660 -370 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -640 -330 0 0 {name=p3 lab=SA}
C {devices/ipin.sym} -640 -300 0 0 {name=p4 lab=SB}
C {devices/opin.sym} -660 -260 0 0 {name=p5 lab=LO_P}
C {devices/opin.sym} -660 -230 0 0 {name=p6 lab=LO_N}
C {devices/ipin.sym} -640 -190 0 0 {name=p7 lab=IBUF}
C {sg13g2_pr/cap_cmim.sym} -160 -90 0 0 {name=C1
model=cap_cmim
w=28e-6
l=28e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 480 -90 0 0 {name=C2
model=cap_cmim
w=28e-6
l=28e-6
m=1
spiceprefix=X}
C {sg13g2_pr/rppd.sym} -80 60 0 0 {name=R3
w=0.5e-6
l=19e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rppd.sym} 400 60 0 0 {name=R4
w=0.5e-6
l=19e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1
l=0.13u
w=60u
ng=30
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 1 {name=M2
l=0.13u
w=60u
ng=30
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/rppd.sym} 20 -130 0 0 {name=R1
w=4e-6
l=11e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rppd.sym} 300 -130 0 0 {name=R2
w=4e-6
l=11e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 150 0 0 {name=M3
l=1u
w=90u
ng=60
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -460 150 0 0 {name=M4
l=1u
w=3u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/rppd.sym} 640 -130 0 0 {name=R5
w=0.5e-6
l=42.4e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 0 0 0 {name=M5
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 150 0 0 {name=M6
l=1u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N -160 -150 -160 -120 {lab=SA}
N -160 -60 -160 0 {lab=GA}
N -160 0 -80 0 {lab=GA}
N -80 0 -20 0 {lab=GA}
N -80 0 -80 30 {lab=GA}
N -80 90 -80 110 {lab=VB}
N 480 -150 480 -120 {lab=SB}
N 480 -60 480 0 {lab=GB}
N 400 0 480 0 {lab=GB}
N 340 0 400 0 {lab=GB}
N 400 0 400 30 {lab=GB}
N 400 90 400 110 {lab=VB}
N 20 -100 20 -60 {lab=LO_N}
N 20 -60 20 -30 {lab=LO_N}
N 20 -60 80 -60 {lab=LO_N}
N 300 -100 300 -60 {lab=LO_P}
N 300 -60 300 -30 {lab=LO_P}
N 240 -60 300 -60 {lab=LO_P}
N 20 -200 20 -160 {lab=VDD}
N 300 -200 300 -160 {lab=VDD}
N 20 -200 160 -200 {lab=VDD}
N 160 -200 300 -200 {lab=VDD}
N 20 30 20 70 {lab=TAIL}
N 300 30 300 70 {lab=TAIL}
N 20 70 160 70 {lab=TAIL}
N 160 70 300 70 {lab=TAIL}
N 160 70 160 120 {lab=TAIL}
N 160 180 160 210 {lab=VSS}
N -480 100 -480 150 {lab=IBUF}
N -480 100 -440 100 {lab=IBUF}
N -440 100 -440 120 {lab=IBUF}
N -440 70 -440 100 {lab=IBUF}
N -440 180 -440 210 {lab=VSS}
N 640 -200 640 -160 {lab=VDD}
N 640 -100 640 -60 {lab=VB}
N 640 -60 640 -30 {lab=VB}
N 600 -60 640 -60 {lab=VB}
N 600 -60 600 0 {lab=VB}
N 640 30 640 75 {lab=RS}
N 640 75 640 120 {lab=RS}
N 640 75 680 75 {lab=RS}
N 640 180 640 210 {lab=VSS}
C {devices/lab_pin.sym} -160 -150 0 0 {name=p8 sig_type=std_logic lab=SA}
C {devices/lab_pin.sym} 480 -150 0 1 {name=p9 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} -80 110 0 0 {name=p10 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 400 110 0 1 {name=p11 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 80 -60 0 1 {name=p12 sig_type=std_logic lab=LO_N}
C {devices/lab_pin.sym} 240 -60 0 0 {name=p13 sig_type=std_logic lab=LO_P}
C {devices/lab_pin.sym} 160 -200 0 0 {name=p14 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=p15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 300 0 0 0 {name=p16 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 150 0 0 {name=p17 sig_type=std_logic lab=IBUF}
C {devices/lab_pin.sym} 160 150 0 1 {name=p18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 160 210 0 0 {name=p19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -440 70 0 1 {name=p20 sig_type=std_logic lab=IBUF}
C {devices/lab_pin.sym} -440 150 0 1 {name=p21 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -440 210 0 0 {name=p22 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 640 -200 0 0 {name=p23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 600 -60 0 0 {name=p24 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 640 0 0 1 {name=p25 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 600 150 0 0 {name=p26 sig_type=std_logic lab=IBUF}
C {devices/lab_pin.sym} 640 150 0 1 {name=p27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 640 210 0 0 {name=p28 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -160 0 0 0 {name=p29 sig_type=std_logic lab=GA}
C {devices/lab_pin.sym} 480 0 0 1 {name=p30 sig_type=std_logic lab=GB}
C {devices/lab_pin.sym} 20 70 0 0 {name=p31 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 680 75 0 1 {name=p32 sig_type=std_logic lab=RS}
