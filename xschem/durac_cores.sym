v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -20 80 -20 80 180 -60 180 -60 -20 {}
T {@symname} -50 185 0 0 0.25 0.25 {}
T {@name} -50 -40 0 0 0.25 0.25 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=VDD dir=inout}
L 4 -80 0 -60 0 {}
T {VDD} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=VSS dir=inout}
L 4 -80 20 -60 20 {}
T {VSS} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=VCP dir=in}
L 4 -80 40 -60 40 {}
T {VCP} -55 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=PGP dir=in}
L 4 -80 60 -60 60 {}
T {PGP} -55 54 0 0 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=PGC dir=in}
L 4 -80 80 -60 80 {}
T {PGC} -55 74 0 0 0.2 0.2 {}
B 5 -82.5 97.5 -77.5 102.5 {name=VA dir=out}
L 4 -80 100 -60 100 {}
T {VA} -55 94 0 0 0.2 0.2 {}
B 5 -82.5 117.5 -77.5 122.5 {name=VB dir=out}
L 4 -80 120 -60 120 {}
T {VB} -55 114 0 0 0.2 0.2 {}
B 5 -82.5 137.5 -77.5 142.5 {name=VD dir=out}
L 4 -80 140 -60 140 {}
T {VD} -55 134 0 0 0.2 0.2 {}
B 5 -82.5 157.5 -77.5 162.5 {name=VR dir=out}
L 4 -80 160 -60 160 {}
T {VR} -55 154 0 0 0.2 0.2 {}
