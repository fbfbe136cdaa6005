v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
lc_tank.sch  centre-tapped x3 tank between SA and SB
------------------------------------------------------------} -40 -300 0 0 0.4 0.4 {}
T {The inductor has no kit model. tank_inductor is a
hand-written subcircuit loaded by the simulator setup.} 100 -150 0 0 0.25 0.25 {}
T {28u x 28u (1.18 pF). With the inductor's shunt C, the
ring's source junctions and the buffer input the tank
holds 1.51 pF differential and resonates near 915 MHz.} 100 40 0 0 0.25 0.25 {}
C {tank_inductor.sym} 0 0 0 0 {name=L1 spiceprefix=X}
C {lab_pin.sym} 0 -80 0 0 {name=l1 lab=SA}
C {lab_pin.sym} 0 80 0 0 {name=l2 lab=SB}
C {lab_pin.sym} 30 0 0 1 {name=l3 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=CFIX model=cap_cmim w=28e-6 l=28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l4 lab=SA}
C {lab_pin.sym} 300 30 0 0 {name=l5 lab=SB}
C {iopin.sym} -300 -100 0 0 {name=p1 lab=SA}
C {iopin.sym} -300 -70 0 0 {name=p2 lab=SB}
C {iopin.sym} -300 -40 0 0 {name=p3 lab=VSS}
