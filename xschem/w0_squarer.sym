v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {------------------------------------------------------------
w0_squarer.sym  symbol of the w0 squarer
------------------------------------------------------------} -102 -162 0 0 0.2 0.2 {hide=instance}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 -100 -30 -80 -30 {}
L 4 -100 0 -80 0 {}
L 4 -100 30 -80 30 {}
L 4 80 0 100 0 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
B 5 -102.5 -32.5 -97.5 -27.5 {name=INP dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=INN dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=RUNB dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=OUT dir=out}
T {VDDD} -16 -56 0 0 0.2 0.2 {}
T {VSS} -12 42 0 0 0.2 0.2 {}
T {INP} -74 -38 0 0 0.2 0.2 {}
T {INN} -74 -8 0 0 0.2 0.2 {}
T {RUNB} -74 22 0 0 0.2 0.2 {}
T {OUT} 74 -8 0 1 0.2 0.2 {}
T {@symname} -40 -50 0 0 0.25 0.25 {}
T {@name} 85 -80 0 0 0.2 0.2 {}
