v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -20 100 260 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=VDD dir=inout}
L 4 -120 0 -100 0 {}
T {VDD} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=VSS dir=inout}
L 4 -120 20 -100 20 {}
T {VSS} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=PGP dir=in}
L 4 -120 40 -100 40 {}
T {PGP} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=PGC dir=in}
L 4 -120 60 -100 60 {}
T {PGC} -95 54 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=VCP dir=in}
L 4 -120 80 -100 80 {}
T {VCP} -95 74 0 0 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=SLOPE0 dir=in}
L 4 -120 100 -100 100 {}
T {SLOPE0} -95 94 0 0 0.2 0.2 {}
B 5 -122.5 117.5 -117.5 122.5 {name=SLOPE1 dir=in}
L 4 -120 120 -100 120 {}
T {SLOPE1} -95 114 0 0 0.2 0.2 {}
B 5 -122.5 137.5 -117.5 142.5 {name=SLOPE2 dir=in}
L 4 -120 140 -100 140 {}
T {SLOPE2} -95 134 0 0 0.2 0.2 {}
B 5 -122.5 157.5 -117.5 162.5 {name=SLOPE3 dir=in}
L 4 -120 160 -100 160 {}
T {SLOPE3} -95 154 0 0 0.2 0.2 {}
B 5 -122.5 177.5 -117.5 182.5 {name=SLOPE4 dir=in}
L 4 -120 180 -100 180 {}
T {SLOPE4} -95 174 0 0 0.2 0.2 {}
B 5 -122.5 197.5 -117.5 202.5 {name=SLOPE5 dir=in}
L 4 -120 200 -100 200 {}
T {SLOPE5} -95 194 0 0 0.2 0.2 {}
B 5 -122.5 217.5 -117.5 222.5 {name=SLOPE6 dir=in}
L 4 -120 220 -100 220 {}
T {SLOPE6} -95 214 0 0 0.2 0.2 {}
B 5 -122.5 237.5 -117.5 242.5 {name=ISUM dir=out}
L 4 -120 240 -100 240 {}
T {ISUM} -95 234 0 0 0.2 0.2 {}
T {@symname} -90 270 0 0 0.25 0.25 {}
T {@name} -90 -45 0 0 0.25 0.25 {}
