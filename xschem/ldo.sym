v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* ldo.sym  capless core regulator symbol
* ----------------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {------------------------------------------------------------
ldo.sym  symbol of the core regulator
------------------------------------------------------------} -122 -120 0 0 0.2 0.2 {hide=instance}
L 4 -100 -20 100 -20 {}
L 4 -100 80 100 80 {}
L 4 -100 -20 -100 80 {}
L 4 100 -20 100 80 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=VDD dir=inout sim_pinnumber=1}
L 7 -120 0 -100 0 {}
T {VDD} -95 -6 0 0 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=VCORE dir=inout sim_pinnumber=2}
L 7 120 0 100 0 {}
T {VCORE} 95 -6 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=VSS dir=inout sim_pinnumber=3}
L 7 120 20 100 20 {}
T {VSS} 95 14 0 1 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=VREF dir=in sim_pinnumber=4}
L 7 -120 20 -100 20 {}
T {VREF} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=EN dir=in sim_pinnumber=5}
L 7 -120 40 -100 40 {}
T {EN} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=IOTA dir=in sim_pinnumber=6}
L 7 -120 60 -100 60 {}
T {IOTA} -95 54 0 0 0.2 0.2 {}
T {@symname} -40 85 0 0 0.3 0.3 {}
T {@name} -40 -40 0 0 0.2 0.2 {}
