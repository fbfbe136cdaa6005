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
x3_buffer.sym  symbol of the x3 LO buffer
------------------------------------------------------------} -122 -182 0 0 0.2 0.2 {hide=instance}
L 4 -100 -80 100 -80 {}
L 4 100 -80 100 80 {}
L 4 100 80 -100 80 {}
L 4 -100 80 -100 -80 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 0 -100 0 {}
L 4 -120 40 -100 40 {}
L 4 100 -20 120 -20 {}
L 4 100 20 120 20 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
B 5 -122.5 -42.5 -117.5 -37.5 {name=SA dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=SB dir=in}
B 5 117.5 -22.5 122.5 -17.5 {name=LO_P dir=out}
B 5 117.5 17.5 122.5 22.5 {name=LO_N dir=out}
B 5 -122.5 37.5 -117.5 42.5 {name=IBUF dir=in}
T {VDD} -12 -76 0 0 0.2 0.2 {}
T {VSS} -12 62 0 0 0.2 0.2 {}
T {SA} -94 -48 0 0 0.2 0.2 {}
T {SB} -94 -8 0 0 0.2 0.2 {}
T {IBUF} -94 32 0 0 0.2 0.2 {}
T {LO_P} 94 -28 0 1 0.2 0.2 {}
T {LO_N} 94 12 0 1 0.2 0.2 {}
T {@symname} -50 -40 0 0 0.25 0.25 {}
T {@name} 105 -100 0 0 0.2 0.2 {}
