v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@spiceprefix@name @pinlist tank_inductor"
template="name=L1 spiceprefix=X"
}
V {}
S {}
E {}
T {------------------------------------------------------------
tank_inductor.sym  primitive of the centre-tapped tank inductor
------------------------------------------------------------} -2 -162 0 0 0.2 0.2 {hide=instance}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 0 0 30 0 {}
A 4 0 -50 10 270 180 {}
A 4 0 -30 10 270 180 {}
A 4 0 -10 10 270 180 {}
A 4 0 10 10 270 180 {}
A 4 0 30 10 270 180 {}
A 4 0 50 10 270 180 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=SA dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=SB dir=inout}
B 5 27.5 -2.5 32.5 2.5 {name=CT dir=inout}
T {@name} 15 -70 0 0 0.2 0.2 {}
T {20 nH, Q 4} 15 -50 0 0 0.2 0.2 {}
