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
lc_tank.sym  symbol of the x3 tank
------------------------------------------------------------} -122 -190 0 0 0.2 0.2 {hide=instance}
L 4 -100 -80 100 -80 {}
L 4 100 -80 100 80 {}
L 4 100 80 -100 80 {}
L 4 -100 80 -100 -80 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=SA dir=inout}
L 4 -120 -60 -100 -60 {}
T {SA} -95 -66 0 0 0.2 0.2 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=SB dir=inout}
L 4 -120 -30 -100 -30 {}
T {SB} -95 -36 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=VSS dir=inout}
L 4 -120 0 -100 0 {}
T {VSS} -95 -6 0 0 0.2 0.2 {}
T {@symname} -40 40 0 0 0.3 0.3 {}
T {@name} -40 -110 0 0 0.3 0.3 {}
