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
band_bank.sym  symbol of the binary band bank
------------------------------------------------------------} -142 -250 0 0 0.2 0.2 {hide=instance}
L 4 -120 -140 120 -140 {}
L 4 120 -140 120 140 {}
L 4 120 140 -120 140 {}
L 4 -120 140 -120 -140 {}
B 5 -142.5 -122.5 -137.5 -117.5 {name=A1 dir=inout}
L 4 -140 -120 -120 -120 {}
T {A1} -115 -126 0 0 0.2 0.2 {}
B 5 -142.5 -92.5 -137.5 -87.5 {name=A2 dir=inout}
L 4 -140 -90 -120 -90 {}
T {A2} -115 -96 0 0 0.2 0.2 {}
B 5 -142.5 -62.5 -137.5 -57.5 {name=A3 dir=inout}
L 4 -140 -60 -120 -60 {}
T {A3} -115 -66 0 0 0.2 0.2 {}
B 5 -142.5 -32.5 -137.5 -27.5 {name=B1 dir=inout}
L 4 -140 -30 -120 -30 {}
T {B1} -115 -36 0 0 0.2 0.2 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=B2 dir=inout}
L 4 -140 0 -120 0 {}
T {B2} -115 -6 0 0 0.2 0.2 {}
B 5 -142.5 27.5 -137.5 32.5 {name=B3 dir=inout}
L 4 -140 30 -120 30 {}
T {B3} -115 24 0 0 0.2 0.2 {}
B 5 137.5 -122.5 142.5 -117.5 {name=BAND0 dir=in}
L 4 120 -120 140 -120 {}
T {BAND0} 115 -126 0 1 0.2 0.2 {}
B 5 137.5 -92.5 142.5 -87.5 {name=BAND1 dir=in}
L 4 120 -90 140 -90 {}
T {BAND1} 115 -96 0 1 0.2 0.2 {}
B 5 137.5 -62.5 142.5 -57.5 {name=BAND2 dir=in}
L 4 120 -60 140 -60 {}
T {BAND2} 115 -66 0 1 0.2 0.2 {}
B 5 137.5 -32.5 142.5 -27.5 {name=VCORE dir=inout}
L 4 120 -30 140 -30 {}
T {VCORE} 115 -36 0 1 0.2 0.2 {}
B 5 137.5 -2.5 142.5 2.5 {name=VSS dir=inout}
L 4 120 0 140 0 {}
T {VSS} 115 -6 0 1 0.2 0.2 {}
T {@symname} -40 90 0 0 0.3 0.3 {}
T {@name} -40 -170 0 0 0.3 0.3 {}
