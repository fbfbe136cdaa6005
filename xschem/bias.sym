v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* bias.sym  bias block symbol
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
bias.sym  symbol of the bias and start release block
------------------------------------------------------------} -122 -120 0 0 0.2 0.2 {hide=instance}
L 4 -100 -20 100 -20 {}
L 4 -100 140 100 140 {}
L 4 -100 -20 -100 140 {}
L 4 100 -20 100 140 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=VDD dir=inout sim_pinnumber=1}
L 7 -120 0 -100 0 {}
T {VDD} -95 -6 0 0 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=VCORE dir=inout sim_pinnumber=2}
L 7 120 0 100 0 {}
T {VCORE} 95 -6 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=VSS dir=inout sim_pinnumber=3}
L 7 120 20 100 20 {}
T {VSS} 95 14 0 1 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=IREF dir=inout sim_pinnumber=4}
L 7 -120 20 -100 20 {}
T {IREF} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=VREF dir=in sim_pinnumber=5}
L 7 -120 40 -100 40 {}
T {VREF} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=VCTRL dir=in sim_pinnumber=6}
L 7 -120 60 -100 60 {}
T {VCTRL} -95 54 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=EN dir=in sim_pinnumber=7}
L 7 -120 80 -100 80 {}
T {EN} -95 74 0 0 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=IOTA dir=out sim_pinnumber=8}
L 7 120 40 100 40 {}
T {IOTA} 95 34 0 1 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=IBUF dir=out sim_pinnumber=9}
L 7 120 60 100 60 {}
T {IBUF} 95 54 0 1 0.2 0.2 {}
B 5 117.5 77.5 122.5 82.5 {name=VTUNE dir=out sim_pinnumber=10}
L 7 120 80 100 80 {}
T {VTUNE} 95 74 0 1 0.2 0.2 {}
B 5 117.5 97.5 122.5 102.5 {name=RUN dir=out sim_pinnumber=11}
L 7 120 100 100 100 {}
T {RUN} 95 94 0 1 0.2 0.2 {}
B 5 117.5 117.5 122.5 122.5 {name=RUNB dir=out sim_pinnumber=12}
L 7 120 120 100 120 {}
T {RUNB} 95 114 0 1 0.2 0.2 {}
T {@symname} -40 145 0 0 0.3 0.3 {}
T {@name} -40 -40 0 0 0.2 0.2 {}
